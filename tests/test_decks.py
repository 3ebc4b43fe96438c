import os
import subprocess
from types import SimpleNamespace

import pytest

from serviceage.characterise import grid, plan_series
from serviceage.config import geometric, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.netlist import write_netlists
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import SPICEINIT, parse_output, run_decks

REFERENCE_STEP = 1e-12
BOUND_PS = 0.2
BOUND_PERCENT = 0.5
PEAK_MEMORY_MB = 100
QUANTITIES = {"d": "delay", "s": "transition"}


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    data, cells, axes = load_cells()
    corners = load_corners()
    cell = cells["sa_inv_1"]
    build = tmp_path_factory.mktemp("build")
    write_netlists([cell], [corner for corner in corners.values() if not corner.aged], build)
    return SimpleNamespace(cell=cell, corners=corners, axes=axes, build=build,
                           header=read_header(data["kit_header"]))


def inverter_deck(inverter, corner_name, slews, loads, fixed_step=None):
    corner = inverter.corners[corner_name]
    series_list = plan_series(inverter.cell, slews, loads)
    netlist = inverter.build / corner.name / f"{inverter.cell.name}.spice"
    return arc_deck(inverter.cell, corner, series_list, inverter.header, netlist,
                    fixed_step=fixed_step)


# DECK TEXT

def test_every_measure_has_its_meas_line(inverter):
    deck = inverter_deck(inverter, "tt_025C_1v80", [0.01, 0.1], [0.0005, 0.01])
    for name in deck.measures:
        assert f"meas tran {name} " in deck.text
    assert deck.text.count("\ntran ") == 8


def test_reference_deck_differs_only_in_the_step(inverter):
    slews, loads = [0.01, 0.1], [0.0005, 0.01]
    per_point = inverter_deck(inverter, "tt_025C_1v80", slews, loads)
    reference = inverter_deck(inverter, "tt_025C_1v80", slews, loads, fixed_step=REFERENCE_STEP)

    fixed = f"let tmax = {REFERENCE_STEP:g}"
    settings = ("let edge", "let tmax")
    assert ([line for line in per_point.text.splitlines() if not line.startswith(settings)]
            == [line for line in reference.text.splitlines() if line != fixed])
    assert reference.text.count(fixed) == reference.text.count("\ntran ") == 8
    assert reference.measures == per_point.measures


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
