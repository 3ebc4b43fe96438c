from dataclasses import dataclass
from pathlib import Path

from serviceage.characterise import assemble, plan_series
from serviceage.derate import read_derate_csv
from serviceage.errors import ServiceageError
from serviceage.files import read_tables, write_if_changed
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import run_decks

BOUND_PCT = 10.0
CELL = "sa_inv_1"
SLEW_NS = 1.0
LOAD_PF = 0.0058262
# With every input low, sa_inv_1's pfet holds the stressed state and its nfet does not, so
# the pfet takes the aggressive shift of the workload row and the nfet the complementary one.
HAND_CLASSES = {"XMN0": "complementary", "XMP0": "aggressive"}


class DerateMagnitudeError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Magnitude:
    corner: str
    table: str
    slew_ns: float
    load_pf: float
    derate: float               # the derate CSV's ratio at the point
    hand: float                 # the same ratio with gate sources placed by hand

    @property
    def error_pct(self):
        return ((self.derate - 1) - (self.hand - 1)) / abs(self.hand - 1) * 100

    @property
    def passed(self):
        return self.hand != 1 and abs(self.error_pct) <= BOUND_PCT

    def describe(self):
        return (f"{self.corner} {CELL} {self.table} at {self.slew_ns:g} ns and "
                f"{self.load_pf * 1000:.3g} fF: derate minus 1 {self.derate - 1:+.5f}, with gate "
                f"sources by hand {self.hand - 1:+.5f}, {self.error_pct:+.2f} % (bound "
                f"{BOUND_PCT:g} %)")


def hand_netlist(cell, workload):
    """The fresh cell with a DC source in series with each gate, at the Table I value of the
    device's class; an nfet's gate sits the shift below its terminal, a pfet's above."""
    lines = [f"* {cell.name} with gate sources placed by hand at workload {workload.name}, "
             "written by serviceage check derate-magnitude"]
    for line in cell.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0] in HAND_CLASSES:
            name, drain, gate, source, body, device = words[:6]
            shift = (workload.aggressive_v if HAND_CLASSES[name] == "aggressive"
                     else workload.complementary_v)
            inner = f"{name.lower()}_gate"
            if "nfet" in device:
                lines.append(f"V{name} {gate} {inner} dc {shift:g}")
            else:
                lines.append(f"V{name} {inner} {gate} dc {shift:g}")
            line = " ".join([name, drain, inner, source, body, device] + words[6:])
        lines.append(line)
    if sum(line.startswith("V") for line in lines) != len(HAND_CLASSES):
        raise DerateMagnitudeError(f"{cell.netlist} does not hold {', '.join(HAND_CLASSES)}")
    return "\n".join(lines) + "\n"


def index_of(axis, value, name):
    """The point of an axis at `value`; the check is stated at one point and nowhere else."""
    found = [index for index, point in enumerate(axis) if abs(point - value) <= 1e-9 * value]
    if not found:
        raise DerateMagnitudeError(f"the {name} axis {axis} has no point at {value:g}")
    return found[0]


def run(cell, corner, fresh_corner, workload, header, derate_csv, tables_dir, out_dir,
        build_dir="build", jobs=None):
    fresh = read_tables(Path(tables_dir) / fresh_corner.name / f"{cell.name}.json")
    i, j = index_of(fresh["slews_ns"], SLEW_NS, "slew"), index_of(fresh["loads_pf"], LOAD_PF, "load")
    slew, load = fresh["slews_ns"][i], fresh["loads_pf"][j]
    netlist = write_if_changed(Path(out_dir) / f"{cell.name}_{workload.name}.spice",
                               hand_netlist(cell, workload))
    series_list = plan_series(cell, [slew], [load])
    deck = arc_deck(cell, corner, series_list, header, netlist)
    deck.name += "_hand"
    values = run_decks([deck], build_dir=build_dir, jobs=jobs)[0]
    hand = assemble(cell, corner, series_list, values, header, with_charge=False)["arcs"][0]
    fresh_arc = fresh["arcs"][0]
    rows = {(row["table"], row["slew_ns"], row["load_pf"]): row
            for row in read_derate_csv(derate_csv) if row["cell"] == cell.name}
    found = []
    for table in ("cell_rise", "cell_fall"):
        row = rows.get((table, slew, load))
        if row is None or not row["used"]:
            raise DerateMagnitudeError(f"{derate_csv} gives no {cell.name} {table} derate at "
                                       f"{slew} ns and {load} pF")
        found.append(Magnitude(corner=corner.name, table=table, slew_ns=slew, load_pf=load,
                               derate=row["derate"],
                               hand=hand[table][0][0] / fresh_arc[table][i][j]))
    return found


def report(rows):
    failures = 0
    for row in rows:
        failures += not row.passed
        print(f"{'PASS' if row.passed else 'FAIL'} derate magnitude {row.describe()}")
    return failures
