import importlib.util
import json
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from serviceage.studies import ring
from serviceage.config import ROOT, expand, load_cells, load_corners, load_devices
from serviceage.errors import ServiceageError
from serviceage.files import digest_line
from serviceage.netlist import write_netlists
from serviceage.studies.paths.config import load_paths
from serviceage.studies.paths.spef import read_spef
from serviceage.studies.paths.spef_writer import write_spef
from serviceage.studies.paths.verilog import read_verilog
from serviceage.studies.ring import HandCheck, RingError, RingRow
from serviceage.spice.runner import SimulationError, run_decks

CASES = Path(__file__).parent / "cases" / "ring"
RECORDED = json.loads((CASES / "recorded.json").read_text())
FRESH = "tt_025C_1v20"
W98 = "tt_025C_1v20_5y_w98_in0"


@pytest.fixture(scope="module")
def cells():
    return load_cells()[1]


@pytest.fixture(scope="module")
def corners():
    return load_corners()


# RECORDED BUILD

@pytest.fixture
def build(tmp_path, cells, corners):
    """A build holding what the ring reads at the fresh and the w98 corner."""
    build = tmp_path / "build"
    cell = cells["sa_inv_1"]
    stress = build / "stress" / W98 / "sa_inv_1.csv"
    stress.parent.mkdir(parents=True)
    stress.write_text(digest_line("#", "cell", cell.netlist) + "\n"
                      + (CASES / "stress_w98.csv").read_text())
    write_netlists([cell], [corners[FRESH], corners[W98]], build, devices=load_devices())
    (build / "vt").mkdir()
    shutil.copy(CASES / "fits.json", build / "vt" / "fits.json")
    (build / "lib").mkdir()
    for name in (FRESH, W98):
        shutil.copy(ROOT / "samples" / f"serviceage__{name}__sa_inv_1.lib",
                    build / "lib" / f"serviceage__{name}.lib")
    return build


def included_netlist(deck):
    """Which recorded run a deck stands for, read from the first line of its cell netlist."""
    line = [line for line in deck.text.splitlines() if line.startswith(".include")][-1]
    first = Path(line.split()[1]).read_text().splitlines()[0]
    if "every source at zero" in first:
        return "hand_zero"
    if "with gate sources" in first:
        return "hand"
    return first.split()[3].rstrip(",")


def recorded_runs(decks, build_dir, jobs):
    return [RECORDED["measures"][included_netlist(deck)] for deck in decks]


def recorded_sta(corner, path, library, spef, out_dir, cells=None, cache_dir=None):
    arrivals = RECORDED["sta"][corner.name]
    return {edge: {"output_edge": "fall" if edge == "rise" else "rise", "arrival_ns": value,
                   "sdf_arrival_ns": value} for edge, value in arrivals.items()}


def run_recorded(module, build, cells, corners):
    return module.run(corners[FRESH], [corners[W98]], cells, build, load_devices().polarity,
                      run_decks=recorded_runs, time_path=recorded_sta)


def patched_module(tmp_path, patch):
    copy = tmp_path / "ring_patched.py"
    shutil.copy(ROOT / "serviceage" / "studies" / "ring.py", copy)
    done = subprocess.run(["patch", str(copy), str(CASES / patch)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("ring_patched", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# PERIOD MEASURE

@pytest.mark.slow
@pytest.mark.parametrize("stop_ns, crossings", [(44.2, 14), (47.2, 15)])
def test_the_period_needs_fifteen_rising_crossings(tmp_path, cells, corners, monkeypatch,
                                                   stop_ns, crossings):
    # Rising crossing 15 of the fresh ring falls at 45.7 ns. A 5 ps step keeps the runs short.
    monkeypatch.setattr(ring, "MAX_STEP", 5e-12)
    path = load_paths()["ring"]
    spef = read_spef(write_spef(path, expand(path.tech_lef), tmp_path / "ring.spef", cells))
    guess = stop_ns / (ring.STOP_PERIODS * ring.GUESS_MARGIN)
    deck = ring.ring_deck(path, read_verilog(path.verilog, cells), spef, corners[FRESH],
                          ROOT / "cells/sky130/sa_inv_1.spice", guess, "short", "cut short")
    if crossings < ring.LAST_RISE:
        with pytest.raises(SimulationError, match="rise_last"):
            run_decks([deck], build_dir=tmp_path / "build", jobs=1)
    else:
        values = run_decks([deck], build_dir=tmp_path / "build", jobs=1)[0]
        assert ring.period_ns(values, deck.label) == pytest.approx(3.05, abs=0.01)


def test_a_missing_crossing_is_never_a_period():
    with pytest.raises(RingError, match="fewer than 15 rising crossings"):
        ring.period_ns({"rise_first": 1.5e-8}, "ring")
    with pytest.raises(RingError, match="rising crossing 5"):
        ring.period_ns({"rise_first": 4.5e-8, "rise_last": 1.5e-8}, "ring")
    assert ring.period_ns({"rise_first": 1.5e-8, "rise_last": 4.5e-8}, "ring") == \
        pytest.approx(3.0)


# FIGURES BY HAND

def row(period_ns=3.5, sta_period_ns=3.3, dvt_mV=24.0):
    return RingRow(corner=W98, vdd=1.2, period_ns=period_ns, fresh_period_ns=3.0, dvt_mV=dvt_mV,
                   vt_V=0.75, alpha=1.8, sta_period_ns=sta_period_ns, sta_fresh_period_ns=2.8)


def test_df_over_f_and_both_estimates_by_hand():
    figures = row()
    # f falls from 1/3.0 to 1/3.5 per ns: 3.0 / 3.5 - 1
    assert figures.df_over_f == pytest.approx(-0.142857, abs=1e-6)
    # 24 mV over 1.2 - 0.75 V, and 1.8 times that
    assert figures.estimates == pytest.approx((0.0533333, 0.096), abs=1e-6)
    assert figures.sta_df_over_f == pytest.approx(2.8 / 3.3 - 1)
    assert figures.sta_error_pct == pytest.approx((3.3 - 3.5) / 3.5 * 100)
    assert row(period_ns=3.0).df_over_f == 0


def test_a_threshold_at_the_supply_or_a_dead_ring_fails():
    with pytest.raises(RingError, match="not below"):
        ring.headroom_estimates(24.0, 1.2, 1.8, 1.2)
    with pytest.raises(RingError, match="no frequency"):
        ring.frequency_change(0.0, 3.0)


@pytest.mark.parametrize("factor, passed", [(1.0999, True), (1.1001, False), (0.9001, True),
                                            (0.8999, False)])
def test_the_sta_period_bound(factor, passed):
    assert row(sta_period_ns=3.5 * factor).passed is passed


@pytest.mark.parametrize("factor, passed", [(1.0999, True), (1.1001, False), (0.9001, True),
                                            (0.8999, False)])
def test_the_hand_check_bound(factor, passed):
    assert HandCheck(corner=W98, reported=-0.13 * factor, hand=-0.13).passed is passed


def test_a_hand_ring_that_does_not_move_fails():
    assert not HandCheck(corner=W98, reported=-0.13, hand=0.0).passed


# WHOLE RUN ON RECORDED MEASURES

def test_the_recorded_run_passes_and_writes_both_files(build, cells, corners):
    rows, check = run_recorded(ring, build, cells, corners)
    assert [row.corner for row in rows] == [FRESH, W98]
    aged = rows[1]
    assert aged.dvt_mV == pytest.approx(23.65)
    assert aged.vt_V == pytest.approx((0.7079749105734106 + 0.7804638445699683) / 2)
    assert aged.df_over_f == pytest.approx(3.052264 / 3.509759 - 1, abs=1e-6)
    assert all(row.passed for row in rows) and check.passed
    written = (build / "ring" / "ring.csv").read_text().splitlines()
    assert written[0].split(",") == ring.COLUMNS and len(written) == 3
    hand = (build / "ring" / "hand.csv").read_text().splitlines()
    assert hand[0].split(",") == ring.HAND_COLUMNS and hand[1].startswith(W98)


def test_the_ring_loads_the_sta_path_with_the_first_stage_input(build, cells, corners):
    loads = {}

    def timed(corner, path, library, spef, out_dir, cells=None, cache_dir=None):
        assert cache_dir == build / "cache"
        loads[corner.name] = path.load_pf
        return recorded_sta(corner, path, library, spef, out_dir)

    ring.run(corners[FRESH], [corners[W98]], cells, build, load_devices().polarity,
             run_decks=recorded_runs, time_path=timed)
    assert loads == {FRESH: 0.00181416, W98: 0.00179033}


def test_an_unpatched_copy_passes(tmp_path, build, cells, corners):
    copy = tmp_path / "ring_copy.py"
    shutil.copy(ROOT / "serviceage" / "studies" / "ring.py", copy)
    spec = importlib.util.spec_from_file_location("ring_copy", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    _, check = run_recorded(module, build, cells, corners)
    assert check.passed


def test_the_fresh_netlist_at_w98_fails_the_hand_check(tmp_path, build, cells, corners):
    module = patched_module(tmp_path, "fresh_at_w98.patch")
    rows, check = run_recorded(module, build, cells, corners)
    assert rows[1].df_over_f == 0
    assert all(row.passed for row in rows)
    assert not check.passed
    assert check.error_pct == pytest.approx(100)


@pytest.mark.parametrize("missing, message", [
    ("vt/fits.json", "fits.json: no such file"),
    (f"stress/{W98}/sa_inv_1.csv", "sa_inv_1.csv: no such file"),
    (f"lib/serviceage__{W98}.lib", "no such file; `serviceage liberty` writes it"),
])
def test_a_missing_input_fails(build, cells, corners, missing, message):
    (build / missing).unlink()
    with pytest.raises(ServiceageError, match=message):
        run_recorded(ring, build, cells, corners)


def test_garbled_fits_fail(build, cells, corners):
    (build / "vt" / "fits.json").write_text('{"alpha_power": [')
    with pytest.raises(RingError, match="cannot be read"):
        run_recorded(ring, build, cells, corners)


def test_a_fits_file_without_the_cell_devices_fails(build, cells, corners):
    fits = json.loads((build / "vt" / "fits.json").read_text())
    fits["alpha_power"] = fits["alpha_power"][:2]
    (build / "vt" / "fits.json").write_text(json.dumps(fits))
    with pytest.raises(ServiceageError, match="no alpha-power fit of sky130_fd_pr__pfet"):
        run_recorded(ring, build, cells, corners)


def test_the_hand_corner_is_required(build, cells, corners):
    with pytest.raises(RingError, match="needs the Table I corner of row w98 with every input low"):
        ring.run(corners[FRESH], [], cells, build, load_devices().polarity,
                 run_decks=recorded_runs, time_path=recorded_sta)


# RING SHAPE

def test_an_even_ring_is_refused(cells):
    path = replace(load_paths()["ring"], verilog=CASES / "even.v")
    with pytest.raises(RingError, match="odd count"):
        ring.stages(read_verilog(path.verilog, cells), path)


def test_the_stages_run_from_the_input_to_the_output(cells):
    path = load_paths()["ring"]
    order = ring.stages(read_verilog(path.verilog, cells), path)
    assert [item.name for item in order] == [f"u{index}" for index in range(1, 12)]


def test_the_a_pin_capacitance_is_read_from_the_library():
    library = ROOT / "samples" / f"serviceage__{FRESH}__sa_inv_1.lib"
    assert ring.pin_capacitance(library, "sa_inv_1", "A") == 0.00181416
    with pytest.raises(RingError, match="has no pin sa_inv_1/B"):
        ring.pin_capacitance(library, "sa_inv_1", "B")
