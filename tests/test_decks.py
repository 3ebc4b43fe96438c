import os
import re
import subprocess
from types import SimpleNamespace

import pytest

from serviceage.characterise import grid, plan_series
from serviceage.config import corner_axes, geometric, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.netlist import write_netlists
from serviceage.spice.decks import (FIRST_GUESS, LEAD_STEPS, RAMP_START, SMALLEST_STEP,
                                    STEPS_PER_EDGE, TRTOL, arc_deck)
from serviceage.spice.runner import SPICEINIT, SimulationError, parse_output, run_decks

REFERENCE_STEP = 1e-12
BOUND_PS = 0.2
BOUND_PERCENT = 0.5
PEAK_MEMORY_MB = 100
QUANTITIES = {"d": "delay", "s": "transition"}
OLD_RULE = {"lead_steps": None, "whole_window": True}
RULE_CORNER = "tt_025C_1v20"
RULE_BOUND_PS = 0.2
RULE_BOUND_PERCENT = 0.2
NEIGHBOUR_GUESS = (2e-9, 2e-9)  # s, generous, so the neighbour's window holds its edge
CELL_NAMES = sorted(load_cells()[1])


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    data, cells, axes = load_cells()
    corners = load_corners()
    cell = cells["sa_inv_1"]
    build = tmp_path_factory.mktemp("build")
    write_netlists([cell], [corner for corner in corners.values() if not corner.aged], build)
    return SimpleNamespace(cell=cell, corners=corners, axes=axes, build=build,
                           header=read_header(data["kit_header"]))


def inverter_deck(inverter, corner_name, slews, loads, fixed_step=None, **settings):
    corner = inverter.corners[corner_name]
    series_list = plan_series(inverter.cell, slews, loads)
    netlist = inverter.build / corner.name / f"{inverter.cell.name}.spice"
    return arc_deck(inverter.cell, corner, series_list, inverter.header, netlist,
                    fixed_step=fixed_step, **settings)


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """Every cell's netlist at the fresh corners."""
    data, cells, axes = load_cells()
    corners = load_corners()
    build = tmp_path_factory.mktemp("kit")
    write_netlists(list(cells.values()), [corner for corner in corners.values()
                                          if not corner.aged], build)
    return SimpleNamespace(cells=cells, corners=corners, axes=axes, build=build,
                           header=read_header(data["kit_header"]))


def kit_deck(kit, cell_name, corner_name, series_list, **settings):
    cell, corner = kit.cells[cell_name], kit.corners[corner_name]
    netlist = kit.build / corner.name / f"{cell.name}.spice"
    return arc_deck(cell, corner, series_list, kit.header, netlist, **settings)


def timed_points(series_list):
    """Points that stop once measured: delay and transition points other than charge points."""
    return sum(len(series["slews_ns"]) * len(series["loads_pf"])
               - (series["charge_point"] is not None)
               for series in series_list if series.get("kind", "combinational")
               in ("combinational", "enable"))


def timed_series(cell, slews, loads, guess=None):
    """The first side state of each delay and transition arc and edge of a cell, each point
    timed, with an optional guess for the first point."""
    found = {}
    for series in plan_series(cell, slews, loads):
        kind = series.get("kind", "combinational")
        key = (series["pin"], kind, series["edge"], series["out_edge"])
        if kind in ("combinational", "enable") and key not in found:
            found[key] = {**series, "charge_point": None, **({"guess": guess} if guess else {})}
    return list(found.values())


# DECK TEXT

def test_every_measure_has_its_meas_line(inverter):
    deck = inverter_deck(inverter, "tt_025C_1v80", [0.01, 0.1], [0.0005, 0.01])
    for name in deck.measures:
        assert f"meas tran {name} " in deck.text
    assert deck.text.count("\ntran ") == 8


def test_reference_deck_differs_only_in_the_step(inverter):
    # A reference run stops early like any other but never takes a lead-in
    slews, loads = [0.01, 0.1], [0.0005, 0.01]
    per_point = inverter_deck(inverter, "tt_025C_1v80", slews, loads, lead_steps=None)
    reference = inverter_deck(inverter, "tt_025C_1v80", slews, loads, fixed_step=REFERENCE_STEP)

    fixed = f"let tmax = {REFERENCE_STEP:g}"
    settings = ("let edge", "let tmax")
    assert ([line for line in per_point.text.splitlines() if not line.startswith(settings)]
            == [line for line in reference.text.splitlines() if line != fixed])
    assert reference.text.count(fixed) == reference.text.count("\ntran ") == 8
    assert reference.measures == per_point.measures
    assert "resume" not in reference.text


def test_old_rule_holds_every_window(inverter):
    deck = inverter_deck(inverter, "tt_025C_1v80", [0.01, 0.1], [0.0005, 0.01], **OLD_RULE)
    lines = deck.text.splitlines()
    assert [line for line in lines if line.startswith("tran ")] == \
        ["tran $&tmax $&stop 0 $&tmax"] * 8
    assert not [line for line in lines if line.startswith(("stop ", "resume", "delete", "option"))]


def test_stop_conditions_are_deleted_by_number(kit):
    # ngspice numbers the saved vectors from 1 and each stop after them; `delete all` would
    # drop the saves as well
    cell = kit.cells["sa_ebufn_1"]
    series_list = plan_series(cell, [0.01, 0.1], [0.0005, 0.01])
    deck = kit_deck(kit, cell.name, "tt_025C_1v80", series_list)
    lines = deck.text.splitlines()
    saves = next(line for line in lines if line.startswith("save ")).split()[1:]
    stops = [number for number, line in enumerate(lines) if line.startswith("stop ")]
    deletes = [number for number, line in enumerate(lines) if line.startswith("delete ")]

    assert "delete all" not in deck.text
    assert [lines[number] for number in deletes] == \
        [f"delete {len(saves) + 1 + count}" for count in range(len(stops))]
    assert all(stop < delete for stop, delete in zip(stops, deletes))
    assert all(delete < stop for delete, stop in zip(deletes, stops[1:]))

    # two conditions, lead-in and measured, at each timed point but an enable point, which
    # has the measured one alone; disable and charge points hold their whole window
    timed = timed_points(series_list)
    enable = timed_points([series for series in series_list if series.get("kind") == "enable"])
    assert enable > 0
    assert len(stops) == 2 * timed - enable
    assert deck.text.count("\nresume") == timed - enable


def test_deck_restores_its_own_tolerance(inverter):
    slews, loads = [0.01, 0.1], [0.0005, 0.01]
    deck = inverter_deck(inverter, "tt_025C_1v80", slews, loads)
    assert re.search(rf"^\.option .* trtol={TRTOL:g} ", deck.text, re.MULTILINE)
    restores = re.findall(r"^option trtol=(\S+)$", deck.text, re.MULTILINE)
    assert restores[1::2] == [f"{TRTOL:g}"] * timed_points(plan_series(inverter.cell, slews,
                                                                       loads))


# PER-POINT SETTINGS AGAINST A FIXED STEP

@pytest.fixture(scope="module")
def step_runs(inverter, tmp_path_factory):
    """Each point run with its own settings and at a fixed 1 ps step, all four decks at once."""
    fast_slews, fast_loads = grid(inverter.cell, inverter.axes["1v80"])
    slow_slews, slow_loads = grid(inverter.cell, inverter.axes["1v20"])

    # The slow point ends its row, so its settings come from the load before it, as in the full deck
    points = {
        "fast": ("tt_025C_1v80", fast_slews[:1], fast_loads[:1]),
        "slow": ("tt_025C_1v20", slow_slews[-1:], slow_loads[-2:]),
    }
    decks = []
    for corner_name, slews, loads in points.values():
        decks.append(inverter_deck(inverter, corner_name, slews, loads))
        decks.append(inverter_deck(inverter, corner_name, slews, loads, REFERENCE_STEP))

    results = run_decks(decks, build_dir=tmp_path_factory.mktemp("steps"), jobs=len(decks))

    runs = {}
    for number, (name, (corner_name, slews, loads)) in enumerate(points.items()):
        runs[name] = SimpleNamespace(deck=decks[2 * number], values=results[2 * number],
                                     reference=results[2 * number + 1], slew=slews[-1],
                                     load=loads[-1], last=len(loads) - 1)
    return runs


@pytest.mark.slow
@pytest.mark.parametrize("point", ["fast", "slow"])
def test_per_point_settings_match_a_fixed_step(point, step_runs, record_property):
    run = step_runs[point]
    assert run.slew == {"fast": 0.01, "slow": 10.0}[point]
    assert run.load == {"fast": 0.0005, "slow": 0.181284}[point]

    misses = []
    for index in (0, 1):
        for kind, quantity in QUANTITIES.items():
            name = f"m{index}_0_{run.last}_{kind}"
            value, reference = run.values[name], run.reference[name]
            difference = value - reference
            bound = max(BOUND_PS * 1e-12, BOUND_PERCENT / 100 * abs(reference))
            figure = (f"{reference * 1e12:.3f} ps at 1 ps step, {difference * 1e12:+.3f} ps "
                      f"({difference / reference * 100:+.3f} %) with per-point settings")
            record_property(f"{quantity}, {run.deck.measures[name]}:", figure)
            if abs(difference) > bound:
                misses.append(f"{quantity}, {run.deck.measures[name]}: {figure}")
    assert not misses, "\n".join(misses)


# OLD AND NEW STEP RULES

def run_alone(deck, folder, before_end=()):
    """One deck run straight in ngspice, with lines put in before its last echo; the log."""
    text = deck.text.replace('echo "serviceage deck done"',
                             "\n".join([*before_end, 'echo "serviceage deck done"']))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{deck.name}.sp").write_text(text)
    completed = subprocess.run(["ngspice", "-b", f"{deck.name}.sp"], cwd=folder,
                               env=dict(os.environ, HOME=str(folder)), capture_output=True,
                               text=True)
    assert completed.returncode == 0, completed.stdout[-2000:]
    return completed.stdout + completed.stderr


@pytest.mark.slow
def test_stop_conditions_leave_only_the_saves(inverter, tmp_path):
    deck = inverter_deck(inverter, "tt_025C_1v80", [0.01, 0.1], [0.0005, 0.01])
    log = run_alone(deck, tmp_path, ["status"])
    assert len(parse_output(deck, log)) == len(deck.measures)
    saves = next(line for line in deck.text.splitlines() if line.startswith("save ")).split()[1:]
    left = re.findall(r"^(\d+) +(save|stop)\b", log, re.MULTILINE)
    assert left == [(str(number), "save") for number in range(1, len(saves) + 1)]


def lead_in_point(inverter, corner_name, share):
    """The inverter's fastest point with a neighbour whose figures put the point a given share
    of LEAD_STEPS maximum steps from the output's last threshold."""
    corner = inverter.corners[corner_name]
    slews, loads = grid(inverter.cell, inverter.axes[corner.axes])
    series = plan_series(inverter.cell, slews[:1], loads[:1])[0]
    header = inverter.header
    full = slews[0] * 1e-9 * header.derate / (header.slew_high - header.slew_low)
    t50 = RAMP_START + full * header.delay_in
    transition = 40 * SMALLEST_STEP * 2
    reach = share * LEAD_STEPS * transition / STEPS_PER_EDGE
    return {**series, "charge_point": None, "guess": (reach - t50 - transition, transition)}


@pytest.mark.slow
def test_lead_in_starts_just_past_its_limit(inverter, tmp_path, record_property):
    corner = inverter.corners["tt_025C_1v80"]
    netlist = inverter.build / corner.name / f"{inverter.cell.name}.spice"
    decks = []
    for share in (0.99, 1.01):
        series = lead_in_point(inverter, corner.name, share)
        for settings in ({}, {"lead_steps": None}):
            deck = arc_deck(inverter.cell, corner, [series], inverter.header, netlist, **settings)
            deck.name += f"_{share:g}_{len(settings)}"
            decks.append(deck)
    below, below_plain, past, past_plain = run_decks(decks, build_dir=tmp_path, jobs=len(decks))

    # below the limit the point runs exactly as without a lead-in, past it the lead-in runs
    assert below == below_plain
    assert past != past_plain
    for name in ("m0_0_0_d", "m0_0_0_s"):
        difference = past[name] - past_plain[name]
        record_property(f"{name} with a lead-in just past its limit:",
                        f"{difference * 1e12:+.4f} ps against none")
        assert abs(difference) <= max(RULE_BOUND_PS * 1e-12,
                                      RULE_BOUND_PERCENT / 100 * abs(past_plain[name]))


@pytest.mark.slow
def test_output_that_never_moves_fails_its_measures(kit, tmp_path):
    # With B low the output of sa_nand2_1 stays high, so the lead-in never ends; resume then
    # runs the transient again, and the measures fail at the point
    cell = kit.cells["sa_nand2_1"]
    series = plan_series(cell, [0.01], [0.0005])[0]
    series = {**series, "side": {"B": 0}, "label": "A rise with B low", "charge_point": None,
              "guess": (1e-9, 40e-12)}
    deck = kit_deck(kit, cell.name, "tt_025C_1v80", [series])
    assert "if " in deck.text
    with pytest.raises(SimulationError, match=r"A rise with B low, slew 0.01 ns"):
        run_decks([deck], build_dir=tmp_path, jobs=1)


RULE_POINTS = {
    # name: (slews, loads, measured point, neighbour guess); the measured point takes its
    # settings from the point before it, as in the full deck
    "fast": (slice(None, 1), slice(None, 1), (0, 0), None),
    "slow": (slice(-1, None), slice(-2, None), (0, 1), NEIGHBOUR_GUESS),
    "slow ramp, light load": (slice(-2, None), slice(None, 1), (1, 0), NEIGHBOUR_GUESS),
}


@pytest.fixture(scope="module")
def rule_runs(kit, tmp_path_factory):
    """The fastest, the slowest and the slow-ramp light-load point of every timed series of
    every cell, under the old rule and the new, all decks at once."""
    corner = kit.corners[RULE_CORNER]
    decks, plans = [], []
    for cell_name in CELL_NAMES:
        cell = kit.cells[cell_name]
        slews, loads = grid(cell, corner_axes(kit.axes, corner))
        for point, (slew_part, load_part, measured, guess) in RULE_POINTS.items():
            series_list = timed_series(cell, slews[slew_part], loads[load_part], guess)
            for rule, settings in (("old", OLD_RULE), ("new", {})):
                deck = kit_deck(kit, cell_name, corner.name, series_list, **settings)
                deck.name += f"_{point.replace(' ', '_').replace(',', '')}_{rule}"
                decks.append(deck)
                plans.append((cell_name, point, rule, series_list, measured))
    results = run_decks(decks, build_dir=tmp_path_factory.mktemp("rules"))

    runs = {}
    for deck, (cell_name, point, rule, series_list, measured), values in zip(decks, plans,
                                                                             results):
        runs.setdefault((cell_name, point), SimpleNamespace(series_list=series_list,
                                                            measured=measured, deck=deck))
        setattr(runs[(cell_name, point)], rule, values)
    return SimpleNamespace(runs=runs, header=kit.header)


@pytest.mark.slow
@pytest.mark.parametrize("cell_name", CELL_NAMES)
def test_new_rule_holds_the_old_values(cell_name, rule_runs, record_property):
    misses = []
    for point in RULE_POINTS:
        run = rule_runs.runs[(cell_name, point)]
        i, j = run.measured
        worst = None
        for index in range(len(run.series_list)):
            for kind, quantity in QUANTITIES.items():
                name = f"m{index}_{i}_{j}_{kind}"
                old, new = run.old[name], run.new[name]
                difference = new - old
                percent = abs(difference) / abs(old) * 100
                figure = (f"{quantity}, {run.deck.measures[name]}: {old * 1e12:.3f} ps by the "
                          f"old rule, {difference * 1e12:+.4f} ps ({percent:.4f} %) by the new")
                if abs(difference) * 1e12 > RULE_BOUND_PS and percent > RULE_BOUND_PERCENT:
                    misses.append(figure)
                score = min(abs(difference) * 1e12 / RULE_BOUND_PS, percent / RULE_BOUND_PERCENT)
                if worst is None or score > worst[0]:
                    worst = (score, figure)
        record_property(f"{point} point, worst of {len(run.series_list)} series, "
                        f"{lead_ins(run, rule_runs.header)} with a lead-in:", worst[1])
    assert not misses, "\n".join(misses)


def lead_ins(run, header):
    """How many series of a run took the lead-in at the measured point, by the deck's test."""
    i, j = run.measured
    count = 0
    for index, series in enumerate(run.series_list):
        full = series["slews_ns"][i] * 1e-9 * header.derate / (header.slew_high - header.slew_low)
        rising = series["edge"] == "rise"
        t50 = (series.get("ramp_start", RAMP_START)
               + full * (header.delay_in if rising else 1 - header.delay_in))
        if (i, j) == (0, 0):
            delay, transition = series.get("guess", (FIRST_GUESS, FIRST_GUESS))
            growth = 1.0
            smallest = "guess" not in series
        else:
            before = (i, j - 1) if j else (i - 1, j)
            delay = run.new[f"m{index}_{before[0]}_{before[1]}_d"]
            transition = run.new[f"m{index}_{before[0]}_{before[1]}_s"]
            growth = series["loads_pf"][j] / series["loads_pf"][j - 1] if j else 1.0
            smallest = False
        tmax = SMALLEST_STEP if smallest else max(growth * transition / STEPS_PER_EDGE,
                                                  SMALLEST_STEP)
        count += t50 + growth * (abs(delay) + transition) > LEAD_STEPS * tmax
    return count


# PEAK MEMORY OF ONE DECK

@pytest.mark.slow
def test_fifty_point_deck_stays_under_peak_memory(inverter, tmp_path, record_property):
    axes = inverter.axes["1v20"]
    slews = geometric(axes.slews_ns[0], axes.slews_ns[-1], 5)
    loads = geometric(inverter.cell.loads_pf[0], inverter.cell.loads_pf[-1], 5)
    deck = inverter_deck(inverter, "tt_025C_1v20", slews, loads)
    assert deck.text.count("\ntran ") == deck.text.count("\ndestroy all") == 50

    # Read through GNU time: a child started from pytest inherits pytest's high-water mark
    # across fork and exec, so wait4 here would report pytest's peak, not ngspice's
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / f"{deck.name}.sp").write_text(deck.text)
    log = tmp_path / "ngspice.log"
    peak = tmp_path / "peak_kb"
    with open(log, "w") as output:
        completed = subprocess.run(["/usr/bin/time", "-f", "%M", "-o", peak.name,
                                    "ngspice", "-b", f"{deck.name}.sp"],
                                   cwd=tmp_path, env=dict(os.environ, HOME=str(tmp_path)),
                                   stdout=output, stderr=subprocess.STDOUT)
    assert completed.returncode == 0, log.read_text()[-2000:]

    values = parse_output(deck, log.read_text())
    assert len(values) == len(deck.measures)

    peak_mb = int(peak.read_text()) * 1024 / 1e6
    record_property("peak resident memory of ngspice, 50 transients:", f"{peak_mb:.1f} MB")
    assert peak_mb < PEAK_MEMORY_MB
