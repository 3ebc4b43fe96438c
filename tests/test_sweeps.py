import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from serviceage.cli import main
from serviceage.config import ROOT, ConfigError, kit_flavours, load_devices, model_lines
from serviceage.devices.plots import doc_figure
from serviceage.devices.sweeps import (Sweep, SweepError, drive_sign, read_sweep, sweep_all,
                                       sweep_deck, write_sweep)
from serviceage.spice.runner import Deck, SimulationError, read_data, run_decks

CASES = Path(__file__).parent / "cases" / "sweeps"
FLAVOURS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"]
INSTANCE = re.compile(r"^x\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)",
                      re.IGNORECASE)
OP_TOLERANCE = 1e-3
IDVG_POINT = (0.05, 0.9)       # V, Vds and Vgs
IDVD_POINT = (1.2, 0.6)        # V, Vgs and Vds
DOC_FIGURE_BYTES = 60_000


@pytest.fixture(scope="module")
def devices():
    return load_devices()


def only(devices, device, size, temperatures=(25.0,)):
    return dataclasses.replace(devices, sizes={device: [size]}, temperatures=list(temperatures))


def synthetic(devices, swept):
    levels = devices.vds_levels if swept == "vgs" else devices.vgs_levels
    bias = devices.grid(swept)
    return Sweep(swept=swept, bias=bias,
                 currents={level: 1e-12 * np.exp(12 * bias) * level for level in levels})


# CONFIGURATION

def test_flavours_are_read_from_the_kit():
    flavours = kit_flavours("sky130A")
    assert sorted(flavours) == sorted(FLAVOURS)
    assert {name: flavours[name] for name in FLAVOURS} == {
        name: "nmos" if "nfet" in name else "pmos" for name in FLAVOURS}


def test_every_size_of_the_cells_is_swept(devices):
    used = set()
    for netlist in sorted((ROOT / "cells" / "sky130").glob("*.spice")):
        for line in netlist.read_text().splitlines():
            match = INSTANCE.match(line)
            if match:
                used.add((match.group(1), float(match.group(2)), float(match.group(3))))
    assert ("sky130_fd_pr__nfet_01v8", 0.65, 0.15) in used
    assert ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15) in used
    assert ("sky130_fd_pr__nfet_01v8", 0.42, 0.15) in used          # sa_mux2_1
    assert ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15) in used
    assert ("sky130_fd_pr__nfet_01v8", 0.52, 0.15) in used          # sa_buf_1
    assert ("sky130_fd_pr__pfet_01v8_hvt", 0.79, 0.15) in used

    swept = {(device, width, length) for device, sizes in devices.sizes.items()
             for width, length in sizes}
    assert used <= swept, f"not swept: {sorted(used - swept)}"
    assert sorted(devices.sizes) == sorted(FLAVOURS)
    assert devices.temperatures == [25.0, 80.0, 110.0]


@pytest.mark.parametrize("case, device", [("unknown_flavour", "sky130_fd_pr__nfet_03v3_nvt"),
                                          ("nfet_01v8_hvt", "sky130_fd_pr__nfet_01v8_hvt")])
def test_flavour_outside_the_kit_lists_the_flavours(case, device):
    with pytest.raises(ConfigError) as error:
        load_devices(CASES / f"{case}.toml")
    message = str(error.value)
    assert f"{device} is not a 1.8 V flavour of sky130A" in message
    for flavour in FLAVOURS:
        assert flavour in message


def test_sweep_command_refuses_nfet_01v8_hvt():
    with pytest.raises(SystemExit, match="serviceage sweep: --device: sky130_fd_pr__nfet_01v8_hvt "
                                         "is not a 1.8 V flavour of sky130A; its combined models "
                                         "hold " + ", ".join(sorted(FLAVOURS))):
        main(["sweep", "--device", "sky130_fd_pr__nfet_01v8_hvt"])


def test_kit_nokit_fails_naming_it(devices):
    with pytest.raises(ConfigError, match="kit nokit is not one of ihp-sg13g2, sky130A"):
        load_devices(CASES / "nokit.toml")

    nokit = dataclasses.replace(devices, kit="nokit")
    with pytest.raises(ConfigError, match="kit nokit is not one of ihp-sg13g2, sky130A"):
        sweep_deck(nokit, "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 25.0)


# DECKS

def test_pfet_deck_sweeps_negative_voltages(devices):
    deck = sweep_deck(devices, "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 110.0)
    assert deck.label == "sky130_fd_pr__pfet_01v8_hvt W=1 um L=0.15 um at 110 C"
    assert "xdut d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in deck.text
    assert deck.text.count("dc vg 0 -1.8 -0.005") == 3
    assert deck.text.count("dc vd 0 -1.8 -0.01") == 5
    assert "alter vd dc = -0.05" in deck.text and "alter vg dc = -0.6" in deck.text
    assert deck.data == {"idvg.txt": 3 * 361, "idvd.txt": 5 * 181}


# SWEEP FILES

def test_sweep_round_trip(devices, tmp_path):
    for swept in ("vgs", "vds"):
        written = synthetic(devices, swept)
        back = read_sweep(write_sweep(tmp_path / f"{written.kind}.csv", written), devices)
        assert back.swept == swept
        assert np.allclose(back.bias, written.bias, rtol=0, atol=1e-12)
        assert list(back.currents) == list(written.currents)
        for level, current in written.currents.items():
            assert np.allclose(back.currents[level], current, rtol=1e-9, atol=0)

    header = (tmp_path / "idvg.csv").read_text().splitlines()[0]
    assert header == "vgs_V,id_A_vds_0.05,id_A_vds_1.2,id_A_vds_1.8"


@pytest.mark.parametrize("case, message", [
    ("cut_short", "12 rows where the sweep has 361 points"),
    ("cut_mid_row", "line 14 has 2 fields, the header 4"),
    ("nan", "line 101 holds a NaN"),
])
def test_damaged_sweep_fails_when_read(case, message, devices):
    with pytest.raises(SweepError, match=message):
        read_sweep(CASES / f"{case}.csv", devices)


def test_data_file_with_a_nan_names_the_device(devices, tmp_path):
    deck = sweep_deck(devices, "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 25.0)
    path = tmp_path / "idvg.txt"
    path.write_text(" 0.0  1.5e-12\n 0.005  nan\n")
    with pytest.raises(SimulationError,
                       match=r"nfet_01v8 W=0.65 um L=0.15 um at 25 C: idvg.txt holds a NaN"):
        read_data(deck, path, 2)


def test_doc_figure_is_small(devices, tmp_path):
    by_temp = {}
    for temp in (25.0, 110.0):
        folder = tmp_path / f"{temp:g}C"
        write_sweep(folder / "idvg.csv", synthetic(devices, "vgs"))
        by_temp[temp] = folder
    path = doc_figure(tmp_path / "figure.png", "sky130_fd_pr__nfet_01v8", 1.0, 0.15, by_temp,
                      devices, "serviceage sweep --doc-figures doc/devices")
    assert 0 < path.stat().st_size < DOC_FIGURE_BYTES


# NGSPICE RUNS

@pytest.mark.slow
@pytest.mark.parametrize("device, size", [("sky130_fd_pr__nfet_01v8_lvt", (0.36, 0.15)),
                                          ("sky130_fd_pr__pfet_01v8_lvt", (0.42, 0.15))])
def test_size_without_a_model_fails_naming_it(device, size, devices, tmp_path):
    width, length = size
    with pytest.raises(SimulationError) as error:
        sweep_all(only(devices, device, size), [device], tmp_path / "sweeps", build_dir=tmp_path)
    message = str(error.value)
    assert message.startswith(f"{device} W={width:g} um L={length:g} um at 25 C:")
    assert "could not find a valid modelname" in message
    assert not (tmp_path / "sweeps").exists()


@pytest.mark.slow
@pytest.mark.parametrize("change, message", [
    ("drop the Id-Vd data", "wrote no idvd.txt"),
    ("stop the last Id-Vd early", "idvd.txt holds 904 rows where the sweep has 905 points"),
])
def test_data_file_missing_or_short_names_the_device(change, message, devices, tmp_path):
    deck = sweep_deck(devices, "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 80.0)
    if change == "drop the Id-Vd data":
        text = deck.text.replace("wrdata idvd.txt i(vd)", "")
    else:
        head, tail = deck.text.rsplit("dc vd 0 1.8 0.01", 1)
        text = head + "dc vd 0 1.79 0.01" + tail
    with pytest.raises(SimulationError,
                       match=f"nfet_01v8 W=0.65 um L=0.15 um at 80 C: .*{message}"):
        run_decks([dataclasses.replace(deck, text=text)], build_dir=tmp_path, jobs=1)


def op_deck(device, width, length, sign):
    """Both check points as plain operating points, apart from the sweep template."""
    lines = [f"* {device} W={width:g} L={length:g}, operating points at the sweep check points",
             model_lines(), ".temp 25",
             f"xdut d g 0 0 {device} w={width:g} l={length:g}", "vd d 0 0", "vg g 0 0",
             ".control", "set numdgt=12"]
    for name, vds, vgs in (("id_vg", *IDVG_POINT), ("id_vd", IDVD_POINT[1], IDVD_POINT[0])):
        lines += [f"alter vd dc = {sign * vds:g}", f"alter vg dc = {sign * vgs:g}", "op",
                  f"let {name} = i(vd)", f"print {name}"]
    lines += ['echo "serviceage deck done"', ".endc", ".end"]
    return Deck(name=f"op_{device}", text="\n".join(lines) + "\n",
                measures={"id_vg": "Id-Vg point", "id_vd": "Id-Vd point"},
                label=f"{device} operating points")


@pytest.fixture(scope="module")
def sweep_and_op(devices, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sizes = {device: devices.sizes[device][0] for device in FLAVOURS}
    chosen = dataclasses.replace(devices, sizes={device: [size] for device, size in sizes.items()},
                                 temperatures=[25.0])
    folders = sweep_all(chosen, FLAVOURS, build / "sweeps", build_dir=build)
    decks = [op_deck(device, *sizes[device], drive_sign(chosen, device)) for device in FLAVOURS]
    points = dict(zip(FLAVOURS, run_decks(decks, build_dir=build)))
    return {device: (folders[(device, *sizes[device], 25.0)], drive_sign(chosen, device),
                     points[device]) for device in FLAVOURS}


def at(sweep, level, bias):
    index = int(np.flatnonzero(np.isclose(sweep.bias, bias, rtol=0, atol=1e-9))[0])
    return sweep.currents[level][index]


@pytest.mark.slow
@pytest.mark.parametrize("device", FLAVOURS)
def test_sweep_points_match_an_operating_point(device, sweep_and_op, devices, record_property):
    folder, sign, point = sweep_and_op[device]
    swept = {
        "Id-Vg": at(read_sweep(folder / "idvg.csv", devices), *IDVG_POINT),
        "Id-Vd": at(read_sweep(folder / "idvd.csv", devices), *IDVD_POINT),
    }
    expected = {"Id-Vg": -sign * point["id_vg"], "Id-Vd": -sign * point["id_vd"]}

    misses = []
    for kind, current in swept.items():
        error = current / expected[kind] - 1
        record_property(f"{device} {kind} against .op:",
                        f"{current:.6e} A swept, {expected[kind]:.6e} A, {error * 100:+.2e} %")
        if not (current > 0 and abs(error) <= OP_TOLERANCE):
            misses.append(f"{kind}: {current:.6e} A swept, {expected[kind]:.6e} A at .op")
    assert not misses, "\n".join(misses)
