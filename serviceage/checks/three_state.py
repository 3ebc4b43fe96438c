import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from serviceage.characterise import LEVEL_SHARE
from serviceage.checks.pending import PENDING, listed, verdicts
from serviceage.config import ROOT, disable_hold_share, model_lines, spice_init, supply_lines
from serviceage.errors import ServiceageError
from serviceage.liberty.reader import (DISABLE_TABLES as TABLES, DISABLE_TRANSITIONS as TRANSITIONS,
                                      bilinear, checked_grid, written_tables)
from serviceage.files import measured_disable, read_tables, write_corner_csvs
from serviceage.spice.decks import pwl_level, pwl_ramp, render
from serviceage.spice.pull_move import MOVE_SHARE, disable_deck
from serviceage.spice.runner import Deck, run_decks

QUANTITIES = ("delay", "transition")
POINT_COLUMNS = ["cell", "table", "quantity", "place", "slew_ns", "load_pf", "table_ns",
                 "simulated_ns", "error_ps", "allowed_ps"]

WRITTEN_TOLERANCE = 1e-8    # the writer prints ten significant digits

# held-current check
DISABLE_SHARE = 0.1         # disabled once the held source carries this share of its current
SMALLEST_CURRENT = 1e-7     # A, a held stage carries microamperes
BOUND_PCT = 5.0             # signoff's arcs bound, 5 percent or 2 ps
BOUND_PS = 2.0
HELD_START = 50e-12         # s, TE_B leaves 0 here
# Every point runs with a fixed 1 ps step to 1 ns past the end of its ramp. A deck of three
# points at 1.2 V, the slowest at 9 ns, then takes under 4 s. In the characterised tables of
# every corner the current falls to its tenth at most 0.21 ns after the ramp ends.
HELD_STEP = 1e-12           # s
HELD_TAIL = 1e-9            # s


class ThreeStateError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Disable:
    """The enabled level with the study's pull attached, and the pull-move study itself."""
    corner: str
    cell: str
    start: int                  # the level that Z leaves
    slew_ns: float
    pull_ohms: float
    level_v: float              # Z before the edge with the pull attached
    vdd: float
    move_ns: float              # TE_B at 50 percent to Z moved MOVE_SHARE of VDD
    drift_ns: float             # the same move after an ideal switch-off
    table_ns: float             # the held-current disable time of the tables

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

    def describe_level(self):
        return (f"{self.corner} {self.cell} enabled at {self.start} with a "
                f"{self.pull_ohms / 1e3:.4g} kohm pull: Z at {self.level_v:.4f} V, "
                f"{self.level_error * 100:.2f} % of VDD from its rail (bound "
                f"{LEVEL_SHARE * 100:g} %)")

    def describe_study(self):
        return (f"{self.corner} {self.cell} {self.table_name} (disable from {self.start}) at "
                f"{self.slew_ns:.4g} ns: table {self.table_ns * 1000:.2f} ps, pull move "
                f"{self.move_ns * 1000:.2f} - {self.drift_ns * 1000:.2f} = "
                f"{self.second_ns * 1000:.2f} ps, {self.error_pct:+.1f} % (not gated)")


class Bounded:
    """A table value against a simulated one at signoff's arcs bound, 5 percent or 2 ps."""

    @property
    def error_ps(self):
        return (self.table_ns - self.simulated_ns) * 1000

    @property
    def allowed_ps(self):
        return max(BOUND_PS, BOUND_PCT / 100 * abs(self.simulated_ns) * 1000)

    @property
    def error_pct(self):
        if self.simulated_ns == 0:
            return math.copysign(math.inf, self.error_ps) if self.error_ps else 0.0
        return self.error_ps / abs(self.simulated_ns * 1000) * 100

    @property
    def passed(self):
        return abs(self.error_ps) <= self.allowed_ps


@dataclass(frozen=True)
class Point(Bounded):
    place: str                  # grid point, between points, last interval
    slew_ns: float
    load_pf: float
    table_ns: float             # bilinear value of the table
    simulated_ns: float         # the check's own held-current run
    quantity: str               # delay or transition

    def describe(self):
        return (f"{self.quantity} {self.place} {self.slew_ns:.6g} ns, {self.load_pf:.6g} pF: "
                f"table {self.table_ns * 1000:.2f} ps, simulated "
                f"{self.simulated_ns * 1000:.2f} ps, {self.error_ps:+.2f} ps "
                f"({self.error_pct:+.2f} %, allowed "
                f"{self.allowed_ps:.2f} ps)")


@dataclass(frozen=True)
class Held:
    """One disable table and its transition against the check's own runs at three points."""
    corner: str
    cell: str
    table: str
    source: str                 # where the table was read
    points: tuple

    @property
    def worst(self):
        """The delay or transition point furthest past its allowance, or closest to it."""
        return max(self.points, key=lambda point: abs(point.error_ps) / point.allowed_ps)

    @property
    def passed(self):
        return all(point.passed for point in self.points)

    @property
    def error_pct(self):
        return self.worst.error_pct

    @property
    def item(self):
        return f"{self.cell}/{self.table}/{self.corner}"

    def describe(self):
        start = 1 if self.table == "cell_fall" else 0
        return (f"{self.corner} {self.cell} {self.table} (disable from {start}, {self.source}), "
                f"worst {self.worst.describe()}")


# HELD-CURRENT RUNS

def enabling_states(cell, start):
    """Every level of the other inputs that enables Z to `start`; a disable table holds the
    greatest time over them."""
    others = [pin for pin in cell.inputs if pin != cell.three_state]
    states = [dict(zip(others, values))
              for values in itertools.product((0, 1), repeat=len(others))]
    states = [side for side in states if cell.evaluate({**side, cell.three_state: 0}) == start]
    if not states:
        raise ThreeStateError(f"{cell.name}: no input levels enable {cell.output} to {start}")
    return states


def check_points(slews, loads):
    """A grid point, a point between grid points in both axes, and one in the last interval
    of each axis."""
    slews, loads = list(slews), list(loads)
    if len(slews) < 3 or len(loads) < 3:
        raise ThreeStateError(f"a disable table of {len(slews)} slews by {len(loads)} loads is "
                              "too small for the check's three points")
    inner, inner_load = (len(slews) - 1) // 3, (len(loads) - 1) // 3
    return [("grid point", slews[len(slews) // 2], loads[len(loads) // 2]),
            ("between points", (slews[inner] + slews[inner + 1]) / 2,
             (loads[inner_load] + loads[inner_load + 1]) / 2),
            ("last interval", (slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2)]


def held_deck(cell, corner, netlist, header, table, points):
    """The disable behind one table at each point and for each enabling state, with Z held
    the kit's share of VDD (disable_hold_share) off its enabled rail by an ideal source."""
    vdd = corner.vdd
    start = 1 if table == "cell_fall" else 0
    share = disable_hold_share()
    hold = (1 - share) * vdd if start else share * vdd
    enable = cell.three_state.lower()
    states = enabling_states(cell, start)
    others = [pin for pin in cell.inputs if pin != cell.three_state]
    sources = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)"
               for pin in [cell.three_state] + others]
    lines = []
    measures = {}
    for state_index, side in enumerate(states):
        lines += [f"alter @v{pin.lower()}[pwl] = {pwl_level(level * vdd)}"
                  for pin, level in side.items()]
        for point_index, (place, slew_ns, load_pf) in enumerate(points):
            full = slew_ns * 1e-9 * header.derate / (header.slew_high - header.slew_low)
            name = f"h{state_index}_{point_index}"
            where = (f"{table} from {start}, {place} {slew_ns:.6g} ns, {load_pf:.6g} pF, "
                     f"{' '.join(f'{pin}={level}' for pin, level in side.items())}")
            lines += [
                f"alter @v{enable}[pwl] = {pwl_ramp(0.0, vdd, HELD_START, full)}",
                f"alter cload = {load_pf * 1e-12:.6g}",
                f"tran {HELD_STEP:g} {HELD_START + full + HELD_TAIL:.6g} 0 {HELD_STEP:g}",
                f"meas tran {name}_i find i(vzhold) at={HELD_START / 2:g}",
                f"let low = {DISABLE_SHARE:g} * {name}_i",
                f"let high = {1 - DISABLE_SHARE:g} * {name}_i",
                f"meas tran {name}_d trig v({enable}) val={header.delay_in * vdd:g} rise=1 "
                "targ i(vzhold) val=$&low cross=LAST",
                f"meas tran {name}_s trig i(vzhold) val=$&high cross=LAST "
                "targ i(vzhold) val=$&low cross=LAST",
                "destroy all",
            ]
            measures[f"{name}_i"] = where + ", held current before the edge"
            measures[f"{name}_d"] = where
            measures[f"{name}_s"] = where + ", fall of the held current"
    deck_text = render(ROOT / "templates/three_state_held.sp", {
        "CELL": cell.name, "CORNER": corner.name, "TABLE": table, "MODELS": model_lines(),
        "TEMP": f"{corner.temp:g}", "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in cell.ports()), "VDD": f"{vdd:g}",
        "SUPPLIES": supply_lines(f"{vdd:g}"),
        "SOURCES": "\n".join(sources), "OUTPUT": cell.output.lower(), "HOLD": f"{hold:.6g}",
        "SAVES": f"v({enable}) i(vzhold)", "POINTS": "\n".join(lines),
    })
    return Deck(name=f"held_{cell.name}_{table}_{corner.name}", text=deck_text, init=spice_init(),
                measures=measures,
                label=f"{cell.name} {table} held-current check at {corner.name}")


def held_times(cell, corner, table, points, values, derate):
    """{delay: [ns], transition: [ns]} at each point, each the greatest over the enabling
    states. The transition is the 90 to 10 percent fall of the held current over the derate,
    as the characteriser writes it."""
    start = 1 if table == "cell_fall" else 0
    states = enabling_states(cell, start)
    found = {quantity: [] for quantity in QUANTITIES}
    for point_index, (place, slew_ns, _) in enumerate(points):
        where = f"{cell.name} at {corner.name}: {table} {place} {slew_ns:.6g} ns"
        times, transitions = [], []
        for state_index in range(len(states)):
            name = f"h{state_index}_{point_index}"
            current = values[f"{name}_i"]
            if not abs(current) >= SMALLEST_CURRENT:
                raise ThreeStateError(
                    f"{where}: the held source carries {current:.3g} A before the edge, below "
                    f"the {SMALLEST_CURRENT:g} A that a disable time needs")
            fall = values.get(f"{name}_s")
            if fall is None or not 0 < fall < math.inf:
                raise ThreeStateError(f"{where}: the held current has no 90 to 10 percent fall "
                                      f"(measured {fall})")
            times.append(values[f"{name}_d"] * 1e9)
            transitions.append(fall * 1e9 / derate)
        found["delay"].append(max(times))
        found["transition"].append(max(transitions))
    return found


# WRITTEN FIGURES

def written_disable(path, cell_name, slew_ns):
    """The delay tables of the cell's three_state_disable arc that the Liberty holds, at the
    slew and the first load: none where the arc is left out, one where a table is."""
    found = {}
    for table, (slews, _, values) in written_tables(path, cell_name).items():
        if table not in TABLES:
            continue
        matches = [index for index, slew in enumerate(slews) if abs(slew - slew_ns) <= 1e-9]
        if not matches:
            raise ThreeStateError(f"{path}: {cell_name} {table}: slew {slew_ns} ns is not a row "
                                  "of the table")
        found[table] = float(values[matches[0]][0])
    return found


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


# TABLES AT THE CHECK'S POINTS

def characterised_table(path, cell_name, table):
    """(slews, loads, values) of one disable or transition table as characterised, for a table
    that the library leaves out."""
    tables = read_tables(path)
    if tables.get("cell") != cell_name:
        raise ThreeStateError(f"{path} holds {tables.get('cell')}, not {cell_name}")
    where = f"{path}: {cell_name} three_state_disable {table}"
    for arc in tables["arcs"]:
        if arc.get("timing_type") != "three_state_disable":
            continue
        if table not in arc:
            raise ThreeStateError(f"{where} is missing")
        try:
            grid = [np.array(tables[key], dtype=float) for key in ("slews_ns", "loads_pf")]
            values = np.array(arc[table], dtype=float)
        except (TypeError, ValueError) as error:
            raise ThreeStateError(f"{where}: cannot read the table: {error}") from None
        return checked_grid(*grid, values, where)
    raise ThreeStateError(f"{path}: {cell_name} has no three_state_disable arc")


def tables_to_judge(library, characterised, cell_name, left_out):
    """{table: (source, {quantity: (slews, loads, values)})}: the written delay and transition
    tables, or for a delay table that the library leaves out while signoff/pending lists it,
    the characterised pair that the writer would write."""
    written = written_tables(library, cell_name)
    found = {}
    for table in TABLES:
        pair = {"delay": table, "transition": TRANSITIONS[table]}
        if table in left_out:
            for name in pair.values():
                if name in written:
                    raise ThreeStateError(f"{library}: {cell_name} {table} is listed as missing "
                                          f"its check but {name} is written")
            found[table] = ("characterised, left out", {
                quantity: characterised_table(characterised, cell_name, name)
                for quantity, name in pair.items()})
            continue
        for name in pair.values():
            if name not in written:
                raise ThreeStateError(f"{library}: {cell_name} three_state_disable {name} is "
                                      "not listed but is not written")
        found[table] = ("written", {quantity: written[name] for quantity, name in pair.items()})
    return found


def judge(corner, cell_name, table, source, grids, points, simulated):
    """grids and simulated are keyed by quantity, each judged at the same points."""
    judged = []
    for quantity in QUANTITIES:
        slews, loads, values = grids[quantity]
        judged += [Point(place=place, slew_ns=slew, load_pf=load,
                         table_ns=bilinear(slews, loads, values, slew, load),
                         simulated_ns=time, quantity=quantity)
                   for (place, slew, load), time in zip(points, simulated[quantity],
                                                        strict=True)]
    return Held(corner=corner, cell=cell_name, table=table, source=source, points=tuple(judged))


# CHECK

@dataclass(frozen=True)
class Target:
    cell: object
    corner: object
    library: Path               # build/lib/serviceage__CORNER.lib
    characterised: Path         # build/tables/CORNER/CELL.json
    netlist: Path               # build/CORNER/CELL.spice
    left_out: frozenset         # tables that signoff/pending lists
    slews: list
    loads: list


def run(targets, header, build_dir="build", jobs=None):
    """The level check and the pull-move study at the middle slew and first load, and the
    held-current check of every disable table, all decks in one batch."""
    plans = []
    decks = []
    for target in targets:
        cell, corner = target.cell, target.corner
        slew_ns = target.slews[len(target.slews) // 2]
        measured = measured_disable(target.characterised, cell.name, slew_ns)
        compare_written(written_disable(target.library, cell.name, slew_ns), measured,
                        target.left_out, f"{target.library}: {cell.name}")
        tables = tables_to_judge(target.library, target.characterised, cell.name,
                                 target.left_out)
        study = [disable_deck(cell, corner, target.netlist, header, start, slew_ns,
                              target.loads[0]) for start in (1, 0)]
        held = {}
        for table, (source, grids) in tables.items():
            points = check_points(*grids["delay"][:2])
            held[table] = (source, grids, points,
                           held_deck(cell, corner, target.netlist, header, table, points))
        plans.append((target, slew_ns, measured, held, len(decks)))
        decks += study + [entry[-1] for entry in held.values()]

    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    levels, judged = [], []
    for target, slew_ns, measured, held, first in plans:
        for start, values in zip((1, 0), results[first:first + 2]):
            table = "cell_fall" if start else "cell_rise"
            levels.append(Disable(corner=target.corner.name, cell=target.cell.name, start=start,
                                  slew_ns=slew_ns, pull_ohms=values["pull"],
                                  level_v=values["before"], vdd=target.corner.vdd,
                                  move_ns=values["move"] * 1e9, drift_ns=values["drift"] * 1e9,
                                  table_ns=measured[table]))
        for offset, (table, (source, grids, points, _)) in enumerate(held.items()):
            simulated = held_times(target.cell, target.corner, table, points,
                                   results[first + 2 + offset], header.derate)
            judged.append(judge(target.corner.name, target.cell.name, table, source, grids,
                                points, simulated))
    return levels, judged


# JUDGED POINTS

def write_points(out_dir, held):
    """OUT_DIR/CORNER.csv with every point judged at that corner, for the report."""
    return write_corner_csvs(out_dir, held, POINT_COLUMNS, lambda row: [
        [row.cell, row.table, point.quantity, point.place, f"{point.slew_ns:.9g}",
         f"{point.load_pf:.9g}", f"{point.table_ns:.9g}", f"{point.simulated_ns:.9g}",
         f"{point.error_ps:.6f}", f"{point.allowed_ps:.6f}"]
        for point in row.points])


def report(levels, held, pending=PENDING):
    """Print the level check, the disable check and the study; failures not held open by
    signoff/pending, and stale rows, count. The study counts for nothing."""
    failures = 0
    checks = (
        ("three-state-level", [(f"{row.cell}/{row.table_name}/{row.corner}", row,
                                row.level_passed, row.level_error * 100, row.describe_level())
                               for row in levels]),
        ("three-state-disable", [(row.item, row, row.passed, row.error_pct, row.describe())
                                 for row in held]),
    )
    for check, items in checks:
        judged, stale = verdicts([(item, passed, figure) for item, _, passed, figure, _ in items],
                                 check, pending)
        rows_listed = listed(check, pending)
        for item, row, _, _, described in items:
            note = f" [open: {rows_listed[item][1]}]" if judged[item] == "OPEN" else ""
            print(f"{judged[item]} {check} {described}{note}")
            if check == "three-state-disable":
                for point in row.points:
                    print(f"    {point.describe()}")
        for item in stale:
            print(f"FAIL {check}: signoff/pending holds check:{check}:{item}, which did not fail")
        failures += sum(verdict == "FAIL" for verdict in judged.values()) + len(stale)
    for row in levels:
        print(f"STUDY three-state pull move {row.describe_study()}")
    return failures
