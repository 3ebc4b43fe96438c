import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from serviceage import config
from serviceage.cli import main
from serviceage.config import ConfigError, kit_file, load_devices, model_lines, spice_init
from serviceage.devices.sweeps import read_sweep
from serviceage.devices.vt import ExtractionError, constant_current_vt, max_gm_vt
from serviceage.spice.runner import Deck, run_decks

CASES = Path(__file__).parent / "cases" / "sg13g2"
HAND_TOLERANCE = 0.5e-3         # V


@pytest.fixture
def sg13g2(monkeypatch):
    monkeypatch.setattr(config, "KIT", "sg13g2")
    return load_devices()


def stored(device):
    return CASES / "sweeps" / f"{device}_5x0.13" / "25C" / "idvg.csv"


# KIT

def test_the_kit_s_transistors_and_their_polarity(sg13g2):
    assert sg13g2.family == "ihp"
    assert sg13g2.polarity == {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
                               "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
    assert sg13g2.bias("sg13_hv_pmos").vdd == 3.3 and sg13g2.bias("sg13_lv_nmos").vdd == 1.2
    assert sg13g2.size_text(0.74) == "0.74u"


def test_the_models_load_as_signoff_loads_them(sg13g2):
    lines = model_lines(sg13g2).splitlines()
    assert [line.split()[-1] for line in lines] == ["mos_tt", "mos_tt"]
    assert lines[0].startswith(".lib ") and lines[0].split()[1].endswith("cornerMOSlv.lib")
    init = spice_init(sg13g2)
    assert "osdi '" in init and "psp103.osdi'" in init and "ngbehavior" not in init


def variant(tmp_path, old, new):
    text = kit_file("devices.toml").read_text() if config.KIT == "sg13g2" else None
    assert text and old in text
    path = tmp_path / "devices.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_missing_compiled_model_is_named_in_one_line(sg13g2, tmp_path):
    devices = load_devices(variant(tmp_path, "osdi/psp103.osdi", "osdi/psp999.osdi"))
    with pytest.raises(ConfigError, match=r"compiled model .*psp999.osdi \(\[models\] osdi of "
                                          r"config/sg13g2/devices.toml\) does not exist") as error:
        spice_init(devices)
    assert "\n" not in str(error.value)


def test_a_device_the_kit_lacks_fails_in_one_line(sg13g2, tmp_path):
    with pytest.raises(ConfigError, match="sg13_lv_nfet is not a transistor of ihp-sg13g2; its "
                                          "models hold sg13_hv_nmos"):
        load_devices(variant(tmp_path, "[sizes]\n", "[sizes]\nsg13_lv_nfet = [[0.74, 0.13]]\n"))
    with pytest.raises(SystemExit) as stop:
        main(["--kit", "sg13g2", "sweep", "--device", "sg13_lv_nfet"])
    assert "sg13_lv_nfet is not a transistor of ihp-sg13g2" in str(stop.value.code)
    assert "\n" not in str(stop.value.code)


def test_a_wrong_kit_name_fails(tmp_path):
    config.use_kit("sky130")
    path = tmp_path / "devices.toml"
    path.write_text(kit_file("devices.toml").read_text().replace('kit = "sky130A"',
                                                                  'kit = "nokit"'))
    with pytest.raises(ConfigError, match="kit nokit is not one of ihp-sg13g2, sky130A"):
        load_devices(path)


# THRESHOLDS BY HAND

@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_both_methods_by_hand(sg13g2, device, record_property):
    sweep = read_sweep(stored(device), sg13g2, device)
    vgs = list(sweep.bias)
    by_hand = {}
    target = 100e-9 * 5.0 / 0.13
    for vds in (0.05, 1.2):
        current = list(sweep.currents[vds])
        upper = next(index for index, value in enumerate(current) if value >= target)
        low, high = math.log(current[upper - 1]), math.log(current[upper])
        share = (math.log(target) - low) / (high - low)
        by_hand[f"constant current at {vds:g} V"] = vgs[upper - 1] + share * (vgs[upper]
                                                                            - vgs[upper - 1])
    current = list(sweep.currents[0.05])
    slopes = [(current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
              for index in range(1, len(vgs) - 1)]
    peak = max(range(len(slopes)), key=lambda index: slopes[index]) + 1
    by_hand["max gm at 0.05 V"] = vgs[peak] - current[peak] / slopes[peak - 1] - 0.05 / 2

    product = {
        "constant current at 0.05 V": constant_current_vt(sweep.bias, sweep.currents[0.05],
                                                          5.0, 0.13),
        "constant current at 1.2 V": constant_current_vt(sweep.bias, sweep.currents[1.2], 5.0,
                                                         0.13),
        "max gm at 0.05 V": max_gm_vt(sweep.bias, sweep.currents[0.05], 0.05),
    }
    for name, value in product.items():
        record_property(device, f"{name}: {by_hand[name]:.6f} V by hand, {value:.6f} V")
        assert value == pytest.approx(by_hand[name], abs=HAND_TOLERANCE)
    # the nfet and the pfet differ by more than the bound, so a swapped device fails
    other = "sg13_lv_pmos" if device == "sg13_lv_nmos" else "sg13_lv_nmos"
    swapped = read_sweep(stored(other), sg13g2, other)
    assert abs(constant_current_vt(swapped.bias, swapped.currents[1.2], 5.0, 0.13)
               - by_hand["constant current at 1.2 V"]) > 10 * HAND_TOLERANCE


def test_a_sweep_with_no_crossing_fails(sg13g2):
    sweep = read_sweep(stored("sg13_lv_nmos"), sg13g2, "sg13_lv_nmos")
    with pytest.raises(ExtractionError, match="never reaches"):
        constant_current_vt(sweep.bias, sweep.currents[0.05] * 1e-6, 5.0, 0.13, "a case")


# THE WRAPPER

@pytest.mark.slow
@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
@pytest.mark.parametrize("shift", [0.0, 1e-3])
def test_a_wrapped_device_at_zero_shift_draws_the_same_current(sg13g2, tmp_path, device, sign,
                                                               shift, record_property):
    """With the drain and source areas and perimeters that the cells set, a device in its
    gate-source wrapper at a zero shift and the device alone give the same currents; a 1 mV
    shift does not."""
    from serviceage.bti.wrappers import wrapper_name, wrapper_text
    wrappers = tmp_path / "wrappers.spice"
    wrappers.write_text(wrapper_text(sg13g2))
    areas = "ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06"
    text = "\n".join([
        f"* {device} alone and wrapped at zero shift",
        model_lines(sg13g2), f".include {wrappers}", ".temp 25",
        f"xalone da g 0 0 {device} w=0.74u l=0.13u {areas}",
        f"xwrapped dw g 0 0 {wrapper_name(device, sg13g2)} w=0.74u l=0.13u {areas} dvt={shift:g}",
        "vda da 0 0", "vdw dw 0 0", "vg g 0 0",
        ".control", "set num_threads=1",
        f"alter vda dc = {sign * 1.2:g}", f"alter vdw dc = {sign * 1.2:g}",
        f"dc vg 0 {sign * 1.2:g} {sign * 0.05:g}",
        "let worst = vecmax(abs(i(vda) - i(vdw)) / (abs(i(vda)) + 1e-15))",
        "print worst", 'echo "serviceage deck done"', ".endc", ".end", ""])
    deck = Deck(name=f"zero_{device}", text=text, measures={"worst": "relative difference"},
                init=spice_init(sg13g2), label=f"{device} at a shift of {shift:g} V")
    worst = run_decks([deck], build_dir=tmp_path, jobs=1)[0]["worst"]
    record_property(device, f"dvt {shift:g} V: greatest relative difference {worst:.3g}")
    assert (worst <= 1e-6) is (shift == 0.0)
