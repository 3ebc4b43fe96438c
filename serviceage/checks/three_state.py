import itertools
from dataclasses import dataclass
from pathlib import Path

from serviceage.characterise import LEVEL_SHARE
from serviceage.checks.pending import PENDING, listed, verdicts
from serviceage.config import ROOT, model_lines
from serviceage.errors import ServiceageError
from serviceage.checks.slew_axis import read_library, text
from serviceage.files import read_tables
from serviceage.spice.decks import RAMP_START, pwl_level, pwl_ramp, render
from serviceage.spice.runner import Deck, run_decks

PULL_SHARE = 0.01           # the pull is sized to hold the enabled level this far off its rail
MOVE_SHARE = 0.1            # the second simulation times a move of Z this share of VDD
DISABLE_BOUND_PCT = 20.0    # agreement of the two disable times
TRIAL_OHMS = 1e5            # the pull of the operating point that gives the stage's resistance
STEP = 1e-12                # s, maximum step of both runs
WINDOW_TAUS = 0.5           # both runs last this many pull time constants past the edge
EXTRA_FARADS = 10e-15       # allowance for Z's own capacitance in the window
WRITTEN_TOLERANCE = 1e-8    # the writer prints ten significant digits


class ThreeStateError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Disable:
    corner: str
    cell: str
    start: int                  # the level that Z leaves
    slew_ns: float
    pull_ohms: float
    level_v: float              # Z before the edge with the pull attached
    vdd: float
    move_ns: float              # TE_B at 50 percent to Z moved MOVE_SHARE of VDD
    drift_ns: float             # the same move after an ideal switch-off
    table_ns: float             # the driver-current disable time of the tables

    @property
    def table_name(self):
        return "cell_fall" if self.start else "cell_rise"

    @property
    def level_error(self):
        """How far Z sits from its rail, as a share of VDD."""
        return abs(self.level_v - self.start * self.vdd) / self.vdd

    @property
    def second_ns(self):
        return self.move_ns - self.drift_ns

    @property
    def error_pct(self):
        return (self.table_ns - self.second_ns) / self.second_ns * 100

    @property
    def level_passed(self):
        return self.level_error <= LEVEL_SHARE

    @property
    def disable_passed(self):
        return self.second_ns > 0 and abs(self.error_pct) <= DISABLE_BOUND_PCT

    def describe_level(self):
        return (f"{self.corner} {self.cell} enabled at {self.start} with a "
                f"{self.pull_ohms / 1e3:.4g} kohm pull: Z at {self.level_v:.4f} V, "
                f"{self.level_error * 100:.2f} % of VDD from its rail (bound "
                f"{LEVEL_SHARE * 100:g} %)")

    def describe_disable(self):
        return (f"{self.corner} {self.cell} {self.table_name} (disable from {self.start}) at "
                f"{self.slew_ns:.4g} ns: table {self.table_ns * 1000:.2f} ps, second simulation "
                f"{self.move_ns * 1000:.2f} - {self.drift_ns * 1000:.2f} = "
                f"{self.second_ns * 1000:.2f} ps, {self.error_pct:+.1f} % "
                f"(bound {DISABLE_BOUND_PCT:g} %)")


# SECOND SIMULATION

def disable_deck(cell, corner, netlist, header, start, slew_ns, load_pf):
    """Disable of Z from `start` against a pull to the other rail, then the same move of Z
    alone after an ideal switch-off at the edge's 50 percent point."""
    vdd = corner.vdd
    enable = cell.three_state.lower()
    output = cell.output.lower()
    others = [pin for pin in cell.inputs if pin != cell.three_state]
    side = side_for(cell, start)
    rail = 0.0 if start else vdd
    full = slew_ns * 1e-9 * header.derate / (header.slew_high - header.slew_low)
    t50 = RAMP_START + full * header.delay_in
    target_sign = -1 if start else 1
    sources = [f"v{enable} {enable} 0 pwl(0 0 1 0)"]
    sources += [f"v{pin.lower()} {pin.lower()} 0 {side[pin] * vdd:g}" for pin in others]
    # values pass from one run to the next as control variables, because `destroy all`
    # drops the vectors of each run
    window = (f"{t50:.6g} + {WINDOW_TAUS:g} * $pull_ohms * "
              f"({load_pf * 1e-12:.6g} + {EXTRA_FARADS:g})")
    points = [
        "op",
        f"let level = v({output})",
        f"let ron = {TRIAL_OHMS:g} * abs({start * vdd:g} - level) / abs(level - {rail:g})",
        f"let pull = ron * {1 - PULL_SHARE:g} / {PULL_SHARE:g}",
        "print ron pull",
        "set pull_ohms = $&pull",
        "destroy all",
        "alter rpull = $pull_ohms",
        f"alter @v{enable}[pwl] = {pwl_ramp(0.0, vdd, RAMP_START, full)}",
        f"let stop = {window}",
        "set stop_s = $&stop",
        f"tran {STEP:g} $stop_s 0 {STEP:g}",
        f"meas tran before find v({output}) at={RAMP_START / 2:g}",
        f"let target = before + {target_sign * MOVE_SHARE * vdd:g}",
        f"meas tran move trig v({enable}) val={header.delay_in * vdd:g} rise=1 "
        f"targ v({output}) val=$&target cross=1",
        "set held = $&before",
        "set target_v = $&target",
        "destroy all",
        f"alter @v{enable}[pwl] = {pwl_level(vdd)}",
        "alter @vzset[pwl] = [ 0 $held 1 $held ]",
        f"alter @vzctl[pwl] = [ 0 1 {t50:.6g} 1 {t50 + 1e-12:.6g} 0 1 0 ]",
        f"tran {STEP:g} $stop_s 0 {STEP:g}",
        f"meas tran drift trig at={t50:.6g} targ v({output}) val=$target_v cross=1",
    ]
    measures = {"ron": "stage resistance", "pull": "pull", "before": "level before the edge",
                "move": "move of Z after the edge", "drift": "move of Z after an ideal switch-off"}
    deck_text = render(ROOT / "templates/three_state_disable.sp", {
        "CELL": cell.name, "CORNER": corner.name, "FROM": str(start), "MODELS": model_lines(),
        "TEMP": f"{corner.temp:g}", "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in cell.ports()), "VDD": f"{vdd:g}",
        "SOURCES": "\n".join(sources), "OUTPUT": output, "LOAD": f"{load_pf * 1e-12:.6g}",
        "TRIAL_OHMS": f"{TRIAL_OHMS:g}", "RAIL": f"{rail:g}",
        "SAVES": f"v({enable}) v({output})", "POINTS": "\n".join(points),
    })
    return Deck(name=f"disable_{cell.name}_{start}_{corner.name}", text=deck_text,
                measures=measures, label=f"{cell.name} disable from {start} at {corner.name}")


def side_for(cell, start):
    """Levels of the other inputs that enable Z to `start`."""
    others = [pin for pin in cell.inputs if pin != cell.three_state]
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if cell.evaluate({**side, cell.three_state: 0}) == start:
            return side
    raise ThreeStateError(f"{cell.name}: no input levels enable {cell.output} to {start}")


# CHARACTERISED FIGURES

def measured_disable(path, cell_name, slew_ns):
    """cell_rise and cell_fall of the cell's three_state_disable arc at the slew and the first
    load, from its characterised tables: the written Liberty leaves out a table that misses."""
    tables = read_tables(path)
    if tables.get("cell") != cell_name:
        raise ThreeStateError(f"{path} holds {tables.get('cell')}, not {cell_name}")
    for arc in tables["arcs"]:
        if arc.get("timing_type") != "three_state_disable":
            continue
        matches = [index for index, slew in enumerate(tables["slews_ns"])
                   if abs(slew - slew_ns) <= 1e-9]
        if not matches:
            raise ThreeStateError(f"{path}: slew {slew_ns} ns is not on the slew axis")
        found = {}
        for table in ("cell_rise", "cell_fall"):
            if table not in arc:
                raise ThreeStateError(f"{path}: {cell_name} has no {table} in its "
                                      "three_state_disable arc")
            try:
                found[table] = float(arc[table][matches[0]][0])
            except (TypeError, ValueError, IndexError):
                raise ThreeStateError(f"{path}: cannot read {table} of {cell_name} at "
                                      f"{slew_ns} ns") from None
        return found
    raise ThreeStateError(f"{path}: {cell_name} has no three_state_disable arc")


# WRITTEN FIGURES

def written_disable(path, cell_name, slew_ns):
    """The tables of the cell's three_state_disable arc that the Liberty holds, at the slew and
    the first load: none where the arc is left out, one where a table is."""
    library = read_library(path)
    for cell in library.get_groups("cell"):
        if text(cell.args[0]) != cell_name:
            continue
        found = {}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if text(timing.get("timing_type")) != "three_state_disable":
                    continue
                for table in ("cell_rise", "cell_fall"):
                    groups = timing.get_groups(table)
                    if groups:
                        found[table] = table_value(groups[0], slew_ns,
                                                   f"{path}: {cell_name} {table}")
        return found
    raise ThreeStateError(f"{path} has no cell {cell_name}")


def table_value(group, slew_ns, where):
    """The entry at a slew of the index and the first load."""
    try:
        slews = [float(value) for value in text(group.get("index_1")[0]).split(",")]
        rows = [[float(value) for value in text(row).replace("\\\n", "").split(",")]
                for row in group.get("values")]
    except (TypeError, ValueError, IndexError) as error:
        raise ThreeStateError(f"{where}: cannot read the table: {error}") from None
    matches = [index for index, slew in enumerate(slews) if abs(slew - slew_ns) <= 1e-9]
    if not matches or len(rows) != len(slews):
        raise ThreeStateError(f"{where}: slew {slew_ns} ns is not a row of the table")
    return rows[matches[0]][0]


def compare_written(written, measured, left_out, where):
    """The Liberty must hold each disable table that is not left out, equal to the measured one,
    and none that is: the writer is judged here, since signoff does not simulate the arc."""
    for table in ("cell_rise", "cell_fall"):
        if table in left_out:
            if table in written:
                raise ThreeStateError(f"{where}: {table} is listed as missing its check but is "
                                      "written")
        elif table not in written:
            raise ThreeStateError(f"{where}: {table} is not listed but is not written")
        elif abs(written[table] - measured[table]) > WRITTEN_TOLERANCE * abs(measured[table]):
            raise ThreeStateError(f"{where}: {table} is written as {written[table]:.6g} ns, "
                                  f"measured {measured[table]:.6g} ns")


def run(cell, corner, tables_dir, library, left_out, netlist_dir, header, slews, load_pf,
        build_dir="build", jobs=None):
    slew_ns = slews[len(slews) // 2]
    netlist = Path(netlist_dir) / corner.name / f"{cell.name}.spice"
    decks = [disable_deck(cell, corner, netlist, header, start, slew_ns, load_pf)
             for start in (1, 0)]
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    written = measured_disable(Path(tables_dir) / corner.name / f"{cell.name}.json", cell.name,
                               slew_ns)
    compare_written(written_disable(library, cell.name, slew_ns), written, left_out,
                    f"{library}: {cell.name}")
    found = []
    for start, values in zip((1, 0), results):
        table = "cell_fall" if start else "cell_rise"
        found.append(Disable(corner=corner.name, cell=cell.name, start=start, slew_ns=slew_ns,
                             pull_ohms=values["pull"], level_v=values["before"], vdd=corner.vdd,
                             move_ns=values["move"] * 1e9, drift_ns=values["drift"] * 1e9,
                             table_ns=written[table]))
    return found


def report(rows, pending=PENDING):
    """Print both checks; failures not held open by signoff/pending, and stale rows, count."""
    failures = 0
    for check, passed, figure, describe in (
            ("three-state-level", "level_passed", lambda row: row.level_error * 100,
             "describe_level"),
            ("three-state-disable", "disable_passed", lambda row: row.error_pct,
             "describe_disable")):
        items = {f"{row.cell}/{row.table_name}/{row.corner}": row for row in rows}
        judged, stale = verdicts([(item, getattr(row, passed), figure(row))
                                  for item, row in items.items()], check, pending)
        rows_listed = listed(check, pending)
        for item, row in items.items():
            note = f" [open: {rows_listed[item][1]}]" if judged[item] == "OPEN" else ""
            print(f"{judged[item]} {check} {getattr(row, describe)()}{note}")
        for item in stale:
            print(f"FAIL {check}: signoff/pending holds check:{check}:{item}, which did not fail")
        failures += sum(verdict == "FAIL" for verdict in judged.values()) + len(stale)
    return failures
