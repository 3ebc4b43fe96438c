import math
from dataclasses import dataclass
from pathlib import Path

from serviceage.bti.gate_sources import gate_source_netlist, write_netlist
from serviceage.bti.stress import read_stress
from serviceage.characterise import plan_series, stage_current, start_level
from serviceage.checks.pending import PENDING, listed, verdicts
from serviceage.derate import EDGES, greatest, read_derate_csv
from serviceage.errors import ServiceageError
from serviceage.files import read_tables
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import run_decks

BOUND_PCT = 10.0
KINDS = {"combinational": "combinational", "three_state_enable": "enable",
         "three_state_disable": "disable"}


class DerateMagnitudeError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Magnitude:
    corner: str
    cell: str
    pin: str
    arc: str                    # related pin, timing type and sense
    table: str
    state: str
    slew_ns: float
    load_pf: float
    derate: float               # the written derate: aged over fresh delay of the tables
    fresh_ns: float             # the check's own run on the cell with its gate sources at zero
    aged_ns: float              # the same run with the gate sources at their shifts
    source: str                 # where the shifts came from: stress file or hand table

    @property
    def simulated(self):
        """The check's own ratio; NaN where its fresh delay is not positive, so it fails."""
        return self.aged_ns / self.fresh_ns if self.fresh_ns > 0 else math.nan

    @property
    def error_pct(self):
        change = self.simulated - 1
        if not change:
            return math.nan
        return ((self.derate - 1) - change) / abs(change) * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= BOUND_PCT

    @property
    def item(self):
        sense = self.arc.split()[-1]
        return f"{self.cell}/{self.pin}/{sense}/{self.table}/{self.corner}"

    def describe(self):
        error = f"{self.error_pct:+.2f} %" if self.simulated != 1 else "no change"
        if self.fresh_ns <= 0:
            error = "no positive fresh delay"
        return (f"{self.corner} {self.cell} {self.table} of {self.arc}, {self.state}, at "
                f"{self.slew_ns:g} ns and {self.load_pf * 1000:.4g} fF, shifts from the "
                f"{self.source}: derate minus 1 {self.derate - 1:+.5f}, simulated "
                f"{self.simulated - 1:+.5f} ({self.aged_ns:.5g} over {self.fresh_ns:.5g} ns), "
                f"{error} (bound {BOUND_PCT:g} %)")


# POINTS

def series_of(cell, row, guess):
    """The one series of the characteriser that times a derate row's arc, state and edge at
    the row's point, with the tables' own delay and transition as its first guess."""
    kind = KINDS[row["timing_type"]]
    edge = EDGES[row["table"]]
    found = [series for series in plan_series(cell, [row["slew_ns"]], [row["load_pf"]])
             if series.get("kind", "combinational") == kind and series["pin"] == row["related_pin"]
             and series["state"] == row["state"] and series["out_edge"] == edge
             and series.get("sense") == row["timing_sense"]]
    if len(found) != 1:
        raise DerateMagnitudeError(f"{cell.name}: {len(found)} series time {row['related_pin']} "
                                   f"{row['timing_type']} {row['timing_sense']} {row['table']} "
                                   f"in state {row['state']}")
    return {**found[0], "charge_point": None, "guess": guess}


def index_of(axis, value, name):
    found = [index for index, point in enumerate(axis) if abs(point - value) <= 1e-9 * abs(value)]
    if not found:
        raise DerateMagnitudeError(f"the {name} axis {axis} has no point at {value:g}")
    return found[0]


def guess_of(tables, row):
    """Delay and transition in seconds of the aged tables at a derate row's state and point."""
    i = index_of(tables["slews_ns"], row["slew_ns"], "slew")
    j = index_of(tables["loads_pf"], row["load_pf"], "load")
    for arc in tables["arcs"]:
        if (arc["related_pin"], arc.get("timing_type", "combinational"), arc["timing_sense"]) \
                != (row["related_pin"], row["timing_type"], row["timing_sense"]):
            continue
        tables_at = arc["states"].get(row["state"], {}).get(EDGES[row["table"]])
        if tables_at is None:
            break
        column = min(j, len(tables_at["delay"][i]) - 1)
        return (abs(tables_at["delay"][i][column]) * 1e-9,
                tables_at["transition"][i][column] * 1e-9)
    raise DerateMagnitudeError(f"{tables['cell']} at {tables['corner']}: no {row['table']} of "
                               f"{row['related_pin']} {row['timing_type']} in state {row['state']}")


def plan_cell(cell, corner, rows, aged_tables, shifts, polarity, header, out_dir, source):
    """The fresh and the shifted deck of one cell at a corner, over the derate rows given."""
    series_list = [series_of(cell, row, guess_of(aged_tables, row)) for row in rows]
    decks = []
    for name, values in (("fresh", {key: 0.0 for key in shifts}), ("aged", shifts)):
        note = ("every source at zero" if name == "fresh" else
                f"shifts of {corner.name} from the {source}, written by serviceage check "
                "derate-magnitude")
        netlist = write_netlist(out_dir, cell, gate_source_netlist(cell, values, polarity, note))
        deck = arc_deck(cell, corner, series_list, header, netlist)
        deck.name = f"magnitude_{cell.name}_{corner.name}_{name}"
        deck.label = f"{cell.name} at {corner.name}, derate-magnitude {name} run"
        decks.append(deck)
    return series_list, decks


def results(cell, corner, rows, series_list, fresh, aged, source):
    """One verdict a row, from the measures of the fresh and the shifted deck. Both runs must
    meet the characteriser's own conditions: an enabled Z that starts at the other rail, and a
    held stage that carries far more than leakage before a disable edge."""
    found = []
    for index, (row, series) in enumerate(zip(rows, series_list)):
        for values in (fresh, aged):
            if series.get("kind") == "enable":
                start_level(cell, corner, series, index, values)
            if series.get("kind") == "disable":
                stage_current(cell, corner, series, index, values)
        name = f"m{index}_0_0_d"
        found.append(Magnitude(
            corner=corner.name, cell=cell.name, pin=row["related_pin"],
            arc=f"{row['related_pin']}-{cell.output} {row['timing_type']} {row['timing_sense']}",
            table=row["table"], state=row["state"], slew_ns=row["slew_ns"],
            load_pf=row["load_pf"], derate=row["derate"], fresh_ns=fresh[name] * 1e9,
            aged_ns=aged[name] * 1e9, source=source))
    return found


def run(corners, built, cells, derate_dir, stress_dir, tables_dir, header, polarity, out_dir,
        hand=None, build_dir="build", jobs=None):
    """Every written derate of every aged corner, simulated again on the cell with gate sources
    at the shifts of its stress file. `hand` holds, for some corners, the shifts of a few cells
    from the hand class table and Table I ({corner: {cell: {instance: V}}}): each of their
    greatest cell_rise and cell_fall derates is simulated again with those shifts too."""
    plans = []
    for corner in corners:
        if not corner.aged:
            continue
        rows = list(greatest(read_derate_csv(Path(derate_dir) / f"{corner.name}.csv")).values())
        for cell_name in built(corner):
            cell = cells[cell_name]
            cell_rows = sorted((row for row in rows if row["cell"] == cell_name),
                               key=lambda row: (row["related_pin"], row["timing_type"],
                                                row["timing_sense"], row["table"]))
            if not cell_rows:
                raise DerateMagnitudeError(f"{corner.name}: the derate file gives {cell_name} "
                                           "no derate")
            aged_tables = read_tables(Path(tables_dir) / corner.name / f"{cell_name}.json")
            stress = read_stress(Path(stress_dir) / corner.name / f"{cell_name}.csv")
            shifts = {row["instance"]: row["shift_mV"] / 1000 for row in stress}
            plans.append((cell, corner, cell_rows, "stress file",
                          *plan_cell(cell, corner, cell_rows, aged_tables, shifts, polarity,
                                     header, out_dir, "stress file")))
            if hand and cell_name in hand.get(corner.name, {}):
                picked = [max((row for row in cell_rows if row["table"] == table),
                              key=lambda row: row["derate"]) for table in EDGES
                          if any(row["table"] == table for row in cell_rows)]
                plans.append((cell, corner, picked, "hand table",
                              *plan_cell(cell, corner, picked, aged_tables,
                                         hand[corner.name][cell_name], polarity, header, out_dir,
                                         "hand table")))
    judged = {(plan[0].name, plan[1].name) for plan in plans if plan[3] == "hand table"}
    for corner_name, shifts in sorted((hand or {}).items()):
        missing = sorted(cell for cell in shifts if (cell, corner_name) not in judged)
        if missing:
            raise DerateMagnitudeError(f"{corner_name}: no derate of {', '.join(missing)} to "
                                       "judge with the hand table's shifts")
    decks = [deck for plan in plans for deck in plan[5]]
    values = run_decks(decks, build_dir=build_dir, jobs=jobs)
    found = []
    for index, (cell, corner, rows, source, series_list, _) in enumerate(plans):
        found += results(cell, corner, rows, series_list, values[2 * index],
                         values[2 * index + 1], source)
    return found


def report(rows, pending=PENDING):
    """Print every verdict. A derate from the stress file's shifts may stand open on
    signoff/pending with its figure; one run from the hand table's shifts may not, because it
    judges the stress assignment, not a derate."""
    from_stress = [row for row in rows if row.source == "stress file"]
    built = {(row.cell, row.corner) for row in from_stress}
    judged, stale = verdicts([(row.item, row.passed, row.error_pct) for row in from_stress],
                             "derate-magnitude", pending,
                             scope=lambda item: (item.split("/")[0], item.split("/")[-1]) in built)
    rows_listed = listed("derate-magnitude", pending)
    failures = 0
    for row in rows:
        if row.source == "stress file":
            verdict = judged[row.item]
        else:
            verdict = "PASS" if row.passed else "FAIL"
        failures += verdict == "FAIL"
        note = f" [open: {rows_listed[row.item][1]}]" if verdict == "OPEN" else ""
        print(f"{verdict} derate magnitude {row.describe()}{note}")
    for item in stale:
        print(f"FAIL derate magnitude: signoff/pending holds check:derate-magnitude:{item}, which "
              "did not fail")
    return failures + len(stale)
