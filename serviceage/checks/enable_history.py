"""The enable arcs of a three-state cell after each history that the disabled cell can have.

While a cell is disabled, the nodes between its enable devices and its data devices hold what
the last drive left them. The characteriser reaches an enable edge by one sequence; this check
runs the same edge after three histories at off-grid points and judges the written tables
against the slowest of them, at signoff's arcs bound of 5 percent or 2 ps:

- settled: the operating point of the disabled cell, with Z held at the rail it leaves, as on
  a bus that has idled;
- documented: the characteriser's sequence: the cell drives Z to the level it will enable
  to, disables itself and Z is held at the other rail for the hold time;
- other level: the cell drives Z to the other level with the first levels of its data inputs
  that give it, disables itself, and its data inputs change to the enabling levels
  OTHER_DELAY later, while Z is held as before.
"""
import math
from dataclasses import dataclass
from pathlib import Path

from serviceage.characterise import LEVEL_SHARE
from serviceage.checks.three_state import BOUND_PCT, BOUND_PS, Bounded, enabling_states
from serviceage.config import ROOT, model_lines, spice_init, supply_lines
from serviceage.errors import ServiceageError
from serviceage.files import write_corner_csvs
from serviceage.liberty.reader import bilinear, written_tables
from serviceage.spice.decks import (EDGE, ENABLE_START, HOLD_TIME, PULL_RELEASE, RAMP_START,
                                    pwl_level, render)
from serviceage.spice.runner import Deck, run_decks

HISTORIES = ("settled", "documented", "other level")
TABLES = {1: ("cell_rise", "rise_transition"), 0: ("cell_fall", "fall_transition")}
OTHER_DELAY = 0.3e-9        # s, the data inputs change this long after the disable edge
STEP = 1e-12                # s, a run's maximum step, or the table's transition over
EDGE_STEPS = 100            # EDGE_STEPS where that is longer
WINDOW = 3.0                # a run lasts this many times the table's delay and three transitions
LEAST_WINDOW = 1e-9         # s, and at least this long past the end of the ramp
COLUMNS = ["cell", "table", "quantity", "place", "slew_ns", "load_pf", "table_ns",
           *(f"{history.replace(' ', '_')}_ns" for history in HISTORIES), "greatest_ns",
           "error_ps", "allowed_ps"]


class EnableHistoryError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Point(Bounded):
    place: str
    slew_ns: float
    load_pf: float
    quantity: str               # delay or transition
    table_ns: float             # bilinear value of the written table
    histories: tuple            # ns after each of HISTORIES, the greatest over enabling states

    @property
    def simulated_ns(self):
        """The slowest history."""
        return max(self.histories)

    def describe(self):
        runs = ", ".join(f"{history} {time * 1000:.2f}"
                         for history, time in zip(HISTORIES, self.histories))
        return (f"{self.quantity} {self.place} {self.slew_ns:.6g} ns, {self.load_pf:.6g} pF: "
                f"table {self.table_ns * 1000:.2f} ps, runs {runs} ps; "
                f"{self.error_ps:+.2f} ps against the slowest ({self.error_pct:+.2f} %, allowed "
                f"{self.allowed_ps:.2f} ps)")


@dataclass(frozen=True)
class Judged:
    corner: str
    cell: str
    table: str                  # the delay table; its transition is judged with it
    points: tuple

    @property
    def item(self):
        return f"{self.cell}/{self.table}/{self.corner}"

    @property
    def worst(self):
        """The point furthest past its allowance, or closest to it."""
        return max(self.points, key=lambda point: abs(point.error_ps) / point.allowed_ps)

    @property
    def passed(self):
        return all(point.passed for point in self.points)


def check_points(slews, loads):
    """Off-grid points: the first interval of both axes, the middle slew interval at the first
    load interval, and the last interval of both axes."""
    slews, loads = list(slews), list(loads)
    if len(slews) < 4 or len(loads) < 2:
        raise EnableHistoryError(f"an enable table of {len(slews)} slews by {len(loads)} loads "
                                 "is too small for the check's three points")
    middle = len(slews) // 2
    first_load = (loads[0] + loads[1]) / 2
    return [("first interval", (slews[0] + slews[1]) / 2, first_load),
            ("between points", (slews[middle - 1] + slews[middle]) / 2, first_load),
            ("last interval", (slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2)]


def written_enable(library, cell_name):
    """{table: (slews, loads, values)} of the cell's written three_state_enable arc; each of the
    four tables must be there."""
    tables = written_tables(library, cell_name, "three_state_enable")
    for names in TABLES.values():
        for name in names:
            if name not in tables:
                raise EnableHistoryError(f"{library}: {cell_name} three_state_enable {name} is "
                                         "not written")
    return tables


def enable_sources(cell, level, history, vdd, start, full):
    """alter lines of the enable pin, the data inputs and the pull for one history."""
    enable = cell.three_state.lower()
    others = [pin for pin in cell.inputs if pin != cell.three_state]
    target = enabling_states(cell, level)
    before = enabling_states(cell, 1 - level)[0] if history == "other level" else None
    off = start - PULL_RELEASE
    if history == "settled":
        enable_pwl = f"[ 0 {vdd:g} {start:.6g} {vdd:g} {start + full:.6g} 0 1 0 ]"
        on = 0.0
    else:
        enable_pwl = (f"[ 0 0 {RAMP_START:.6g} 0 {RAMP_START + EDGE:.6g} {vdd:g} "
                      f"{start:.6g} {vdd:g} {start + full:.6g} 0 1 0 ]")
        on = RAMP_START + 2 * EDGE
    if on == 0.0:
        control = f"[ 0 1 {off:.6g} 1 {off + 1e-12:.6g} 0 1 0 ]"
    else:
        control = (f"[ 0 0 {on:.6g} 0 {on + 1e-12:.6g} 1 {off:.6g} 1 {off + 1e-12:.6g} 0 "
                   "1 0 ]")
    states = []
    for side in target:
        lines = [f"alter @v{enable}[pwl] = {enable_pwl}",
                 f"alter @vzpull[pwl] = {pwl_level(0.0 if level else vdd)}",
                 f"alter @vzctl[pwl] = {control}"]
        for pin in others:
            if before is None or before[pin] == side[pin]:
                lines.append(f"alter @v{pin.lower()}[pwl] = {pwl_level(side[pin] * vdd)}")
            else:
                change = RAMP_START + EDGE + OTHER_DELAY
                lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {before[pin] * vdd:g} "
                             f"{change:.6g} {before[pin] * vdd:g} {change + EDGE:.6g} "
                             f"{side[pin] * vdd:g} 1 {side[pin] * vdd:g} ]")
        states.append((side, lines))
    return states


def history_deck(cell, corner, netlist, header, level, points, expected):
    """Every point, history and enabling state of the enable to `level` in one deck. expected
    holds the table's (delay, transition) in ns at each point, which sets its window."""
    vdd = corner.vdd
    enable = cell.three_state.lower()
    output = cell.output.lower()
    sources = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    sources += ["vzpull zpull 0 pwl(0 0 1 0)", "vzctl zctl 0 pwl(0 0 1 0)",
                f"szpull {output} zpull zctl 0 serviceage_pull",
                ".model serviceage_pull sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    edge = "rise" if level else "fall"
    first = (header.slew_low if level else header.slew_high) * vdd
    second = (header.slew_high if level else header.slew_low) * vdd
    start = ENABLE_START
    lines, measures = [], {}
    for point_index, (place, slew_ns, load_pf) in enumerate(points):
        full = slew_ns * 1e-9 * header.derate / (header.slew_high - header.slew_low)
        delay_ns, transition_ns = expected[point_index]
        window = max(WINDOW * (abs(delay_ns) + 3 * transition_ns) * 1e-9, LEAST_WINDOW)
        step = max(STEP, transition_ns * 1e-9 / EDGE_STEPS)
        for history_index, history in enumerate(HISTORIES):
            for state_index, (side, alters) in enumerate(
                    enable_sources(cell, level, history, vdd, start, full)):
                name = f"e{point_index}_{history_index}_{state_index}"
                where = (f"enable to {level}, {place} {slew_ns:.6g} ns, {load_pf:.6g} pF, "
                         f"{history}, "
                         f"{' '.join(f'{pin}={value}' for pin, value in side.items())}")
                lines += alters + [
                    f"alter cload = {load_pf * 1e-12:.6g}",
                    f"tran {step:.6g} {start + full + window:.6g} 0 {step:.6g}",
                    f"meas tran {name}_z find v({output}) at={start:.6g}",
                    f"meas tran {name}_d trig v({enable}) val={header.delay_in * vdd:g} "
                    f"fall=1 td={start:.6g} targ v({output}) val={header.delay_out * vdd:g} "
                    f"{edge}=1 td={start:.6g}",
                    f"meas tran {name}_s trig v({output}) val={first:g} {edge}=1 "
                    f"td={start:.6g} targ v({output}) val={second:g} {edge}=1 td={start:.6g}",
                    "destroy all",
                ]
                measures[f"{name}_z"] = where + ", Z before the edge"
                measures[f"{name}_d"] = where
                measures[f"{name}_s"] = where + ", transition"
    text = render(ROOT / "templates/three_state_history.sp", {
        "CELL": cell.name, "CORNER": corner.name, "MODELS": model_lines(),
        "TEMP": f"{corner.temp:g}", "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in cell.ports()),
        "SUPPLIES": supply_lines(f"{vdd:g}"), "SOURCES": "\n".join(sources),
        "OUTPUT": output, "SAVES": f"v({enable}) v({output})", "POINTS": "\n".join(lines),
    })
    return Deck(name=f"history_{cell.name}_{level}_{corner.name}", text=text, init=spice_init(),
                measures=measures,
                label=f"{cell.name} enable to {level} after each history at {corner.name}")


def history_times(cell, corner, level, points, values, derate):
    """{quantity: [(ns after each history)]} at each point, each the greatest over the
    enabling states. Z must stand within LEVEL_SHARE of the rail it leaves when the ramp
    starts, every delay must be finite and every transition positive and finite."""
    rail = 0.0 if level else corner.vdd
    states = enabling_states(cell, level)
    found = {"delay": [], "transition": []}
    for point_index, (place, slew_ns, load_pf) in enumerate(points):
        delays, transitions = [], []
        for history_index, history in enumerate(HISTORIES):
            where = (f"{cell.name} at {corner.name}: enable to {level}, {place} {slew_ns:.6g} ns, "
                     f"{load_pf:.6g} pF, {history}")
            times, spans = [], []
            for state_index in range(len(states)):
                name = f"e{point_index}_{history_index}_{state_index}"
                z = values[f"{name}_z"]
                if not abs(z - rail) <= LEVEL_SHARE * corner.vdd:
                    raise EnableHistoryError(f"{where}: Z starts at {z:.4g} V, more than "
                                             f"{LEVEL_SHARE * 100:g} percent of VDD from {rail:g} V")
                delay, span = values[f"{name}_d"], values[f"{name}_s"]
                if not (math.isfinite(delay) and 0 < span < math.inf):
                    raise EnableHistoryError(f"{where}: delay {delay} s, transition {span} s")
                times.append(delay * 1e9)
                spans.append(span * 1e9 / derate)
            delays.append(max(times))
            transitions.append(max(spans))
        found["delay"].append(tuple(delays))
        found["transition"].append(tuple(transitions))
    return found


def judge(corner, cell_name, level, tables, points, times):
    """The written delay and transition tables of the enable to `level` at each point."""
    delay_table, transition_table = TABLES[level]
    judged = []
    for quantity, name in (("delay", delay_table), ("transition", transition_table)):
        slews, loads, values = tables[name]
        judged += [Point(place=place, slew_ns=slew, load_pf=load, quantity=quantity,
                         table_ns=bilinear(slews, loads, values, slew, load), histories=runs)
                   for (place, slew, load), runs in zip(points, times[quantity], strict=True)]
    return Judged(corner=corner, cell=cell_name, table=delay_table, points=tuple(judged))


@dataclass(frozen=True)
class Target:
    cell: object
    corner: object
    library: Path               # the corner's written Liberty
    netlist: Path               # the corner's netlist of the cell


def run(targets, header, build_dir="build", jobs=None):
    """Both enable edges of every target, all decks in one batch."""
    plans, decks = [], []
    for target in targets:
        cell, corner = target.cell, target.corner
        tables = written_enable(target.library, cell.name)
        for level in (1, 0):
            delay_table, transition_table = TABLES[level]
            slews, loads, _ = tables[delay_table]
            points = check_points(slews, loads)
            expected = [(bilinear(*tables[delay_table], slew, load),
                         bilinear(*tables[transition_table], slew, load))
                        for _, slew, load in points]
            plans.append((target, level, tables, points))
            decks.append(history_deck(cell, corner, target.netlist, header, level, points,
                                      expected))
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    judged = []
    for (target, level, tables, points), values in zip(plans, results):
        times = history_times(target.cell, target.corner, level, points, values, header.derate)
        judged.append(judge(target.corner.name, target.cell.name, level, tables, points, times))
    return judged


def write_points(out_dir, judged):
    """OUT_DIR/CORNER.csv with every point judged at that corner, for the report."""
    return write_corner_csvs(out_dir, judged, COLUMNS, lambda row: [
        [row.cell, row.table, point.quantity, point.place, f"{point.slew_ns:.9g}",
         f"{point.load_pf:.9g}", f"{point.table_ns:.9g}",
         *(f"{time:.9g}" for time in point.histories), f"{point.simulated_ns:.9g}",
         f"{point.error_ps:.6f}", f"{point.allowed_ps:.6f}"]
        for point in row.points])


def report(judged):
    """Print each enable table's worst point and every point; the count of tables that miss.
    An accuracy gate: nothing on signoff/pending holds a miss open."""
    failures = 0
    for row in judged:
        verdict = "PASS" if row.passed else "FAIL"
        print(f"{verdict} enable-history {row.item}: worst {row.worst.describe()}")
        for point in row.points:
            print(f"    {point.describe()}")
        failures += not row.passed
    return failures
