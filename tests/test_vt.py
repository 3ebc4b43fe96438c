import csv
import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import curve_fit

from serviceage.cli import main
from serviceage.config import ConfigError, load_devices, load_fits
from serviceage.devices.fits import (FitError, alpha_fit, fit_all, fit_alpha_power, fit_key,
                                     fit_line, stored_fits, write_fits)
from serviceage.devices.plots import threshold_figures
from serviceage.devices.sweeps import read_sweep
from serviceage.devices.vt import (ExtractionError, TableError, constant_current_vt, extract_table,
                                   leakage, max_gm_vt, read_table, write_table)
from serviceage.devices.vt_report import write_report

CASES = Path(__file__).parent / "cases" / "vt"
SWEEPS = CASES / "sweeps"
DEVICE = "sky130_fd_pr__nfet_01v8"
WIDTH, LENGTH = 1.0, 0.15
STORED = SWEEPS / f"{DEVICE}_1x0.15" / "25C" / "idvg.csv"
HAND_TOLERANCE = 0.5e-3         # V
ALPHA_TOLERANCE = 0.05          # relative
FIGURE_BYTES = 120_000


@pytest.fixture(scope="module")
def devices():
    return load_devices()


@pytest.fixture(scope="module")
def one_size(devices):
    return dataclasses.replace(devices, sizes={DEVICE: [(WIDTH, LENGTH)]})


@pytest.fixture
def settings():
    return load_fits()


def curve(name):
    vgs, current = np.loadtxt(CASES / f"{name}.csv", delimiter=",", comments="#", skiprows=2,
                              unpack=True)
    return vgs, current


def stored_columns():
    with open(STORED, newline="") as handle:
        rows = list(csv.DictReader(handle))
    vgs = [float(row["vgs_V"]) for row in rows]
    return vgs, {vds: [float(row[f"id_A_vds_{vds}"]) for row in rows]
                 for vds in ("0.05", "1.2", "1.8")}


# CONSTANT CURRENT

def test_no_crossing_fails():
    with pytest.raises(ExtractionError, match=r"never reaches the 6.667e-07 A target"):
        constant_current_vt(*curve("no_crossing"), WIDTH, LENGTH, "no_crossing")


def test_curve_above_the_target_at_its_first_point_fails():
    with pytest.raises(ExtractionError, match=r"1e-06 A at Vgs = 0 V, already above the "
                                              r"6.667e-07 A target, so there is no crossing"):
        constant_current_vt(*curve("above_target"), WIDTH, LENGTH, "above_target")


def test_nan_fails_in_both_methods():
    vgs, current = curve("nan")
    with pytest.raises(ExtractionError, match="nan: the curve holds a NaN"):
        constant_current_vt(vgs, current, WIDTH, LENGTH, "nan")
    with pytest.raises(ExtractionError, match="nan: the curve holds a NaN"):
        max_gm_vt(vgs, current, 0.05, "nan")


# MAXIMUM TRANSCONDUCTANCE

def test_equal_gm_maxima_are_ambiguous():
    with pytest.raises(ExtractionError, match="gm has equal maxima at 0.6 V, 1.2 V, so its peak "
                                              "is ambiguous"):
        max_gm_vt(*curve("gm_equal_peaks"), 0.05, "gm_equal_peaks")


@pytest.mark.parametrize("name, peak, below", [
    ("gm_first_higher", 0.6, 0.0),              # the second step has not begun
    ("gm_second_higher", 1.2, 1e-4),            # the first step is complete
])
def test_the_greater_gm_maximum_is_picked(name, peak, below):
    # The greater step is 1.2e-4 A, half of it done at its centre, and gm is its central
    # difference over 5 mV
    step = 0.005
    gm = 1.2e-4 * (math.erf(step / 0.05 / math.sqrt(2)) / 2) / step
    current = below + 0.6e-4
    expected = peak - current / gm - 0.05 / 2
    assert max_gm_vt(*curve(name), 0.05, name) == pytest.approx(expected, abs=1e-9)


def test_gm_largest_at_the_end_of_the_sweep_fails():
    with pytest.raises(ExtractionError, match=r"gm is largest at the end of the sweep "
                                              r"\(Vgs = 1.8 V\), so the curve has no gm peak"):
        max_gm_vt(*curve("no_crossing"), 0.05, "no_crossing")


# HAND CHECK

def test_both_methods_by_hand(devices, record_property):
    vgs, columns = stored_columns()

    target = 100e-9 * WIDTH / LENGTH
    by_hand = {}
    for vds in ("0.05", "1.8"):
        current = columns[vds]
        upper = next(index for index, value in enumerate(current) if value >= target)
        low, high = math.log(current[upper - 1]), math.log(current[upper])
        share = (math.log(target) - low) / (high - low)
        by_hand[f"constant current at {vds} V"] = vgs[upper - 1] + share * (vgs[upper]
                                                                          - vgs[upper - 1])

    current = columns["0.05"]
    slopes = [(current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
              for index in range(1, len(vgs) - 1)]
    peak = max(range(len(slopes)), key=lambda index: slopes[index]) + 1
    by_hand["max gm at 0.05 V"] = vgs[peak] - current[peak] / slopes[peak - 1] - 0.05 / 2

    sweep = read_sweep(STORED, devices)
    product = {
        "constant current at 0.05 V": constant_current_vt(sweep.bias, sweep.currents[0.05],
                                                          WIDTH, LENGTH),
        "constant current at 1.8 V": constant_current_vt(sweep.bias, sweep.currents[1.8],
                                                         WIDTH, LENGTH),
        "max gm at 0.05 V": max_gm_vt(sweep.bias, sweep.currents[0.05], 0.05),
    }
    for name, vt in by_hand.items():
        record_property(f"{DEVICE} 1/0.15 at 25 C, {name}:",
                        f"{vt:.6f} V by hand, {product[name]:.6f} V")
        assert abs(product[name] - vt) <= HAND_TOLERANCE, name


@pytest.mark.parametrize("vds", [1.2, 1.8])
def test_alpha_against_curve_fit(vds, one_size, settings, record_property):
    rows = extract_table(one_size, SWEEPS)
    fits = fit_all(one_size, rows, SWEEPS, settings)
    ours = alpha_fit(fits, DEVICE, WIDTH, LENGTH, vds)

    vgs, columns = stored_columns()
    current = columns[f"{vds:g}"]
    start = constant_current_vt(vgs, current, WIDTH, LENGTH) + settings.margin
    inside = [index for index, value in enumerate(vgs) if start - 1e-9 <= value <= vds + 1e-9]
    x = np.array([vgs[index] for index in inside])
    y = np.array([current[index] for index in inside])
    (k, vt, alpha), _ = curve_fit(lambda v, k, vt, alpha: k * np.clip(v - vt, 1e-9, None) ** alpha,
                                  x, y, p0=(y[-1], start - 0.1, 1.5))

    record_property(f"{DEVICE} 1/0.15 at 25 C, alpha at {vds:g} V:",
                    f"lmfit {ours['alpha']['value']:.4f}, curve_fit {alpha:.4f}")
    assert ours["vgs_from_V"] == pytest.approx(x[0])
    assert abs(ours["alpha"]["value"] / alpha - 1) <= ALPHA_TOLERANCE


# FITS

def test_all_zero_curve_fails(devices, settings):
    vgs = devices.grid("vgs")
    with pytest.raises(FitError, match="nfet: .Id. is zero from 0.8 to 1.8 V"):
        fit_alpha_power(vgs, np.zeros_like(vgs), 0.8, 1.8, settings, "nfet")


def test_fit_beyond_max_evaluations_fails(devices, settings):
    sweep = read_sweep(STORED, devices)
    settings = dataclasses.replace(settings, max_evaluations=5)
    with pytest.raises(FitError, match="stored: the alpha-power fit did not converge within 5 "
                                       "evaluations"):
        fit_alpha_power(sweep.bias, sweep.currents[1.8], 0.8, 1.8, settings, "stored")


def test_parameter_on_its_bound_fails(devices, settings):
    # 0.1 V above the constant-current Vt, the fitted Vt wants to lie inside the range
    sweep = read_sweep(STORED, devices)
    start = constant_current_vt(sweep.bias, sweep.currents[1.8], WIDTH, LENGTH) + 0.1
    with pytest.raises(FitError, match=r"stored: the alpha-power fit ends with vt = 0.699 at its "
                                       r"bound, so it has no free minimum"):
        fit_alpha_power(sweep.bias, sweep.currents[1.8], start, 1.8, settings, "stored")


@pytest.mark.parametrize("bound", ["alpha_worst_percent", "alpha_rms_percent", "line_worst_mv",
                                   "line_rms_mv"])
def test_residual_just_over_its_bound_fails(bound, one_size, settings):
    rows = extract_table(one_size, SWEEPS)
    fits = fit_all(one_size, rows, SWEEPS, settings)
    if bound.startswith("alpha"):
        key = bound.removeprefix("alpha_")
        fitted = max(fits["alpha_power"], key=lambda fit: abs(fit[key]))
        named = f"{DEVICE} W=1 um L=0.15 um at 25 C, Vds {fitted['Vds_V']:g} V"
    else:
        key = bound.removeprefix("line_").replace("mv", "mV")
        fitted = max(fits["lines"], key=lambda fit: abs(fit[key]))
        named = (f"{DEVICE} W=1 um L=0.15 um, {fitted['method']} at Vds {fitted['Vds_V']:g} V: "
                 f"the Vt.T. line misses by .* at {fitted['worst_at_C']:g} C")
    largest = abs(fitted[key])

    fit_all(one_size, rows, SWEEPS, dataclasses.replace(settings, **{bound: largest * 1.001}))
    with pytest.raises(FitError, match=named):
        fit_all(one_size, rows, SWEEPS, dataclasses.replace(settings, **{bound: largest * 0.999}))


def test_stored_fits_are_reused_only_for_the_same_inputs(one_size, settings, tmp_path):
    sweeps = tmp_path / "sweeps"
    shutil.copytree(SWEEPS, sweeps)
    rows = extract_table(one_size, sweeps)
    key = fit_key(one_size, rows, sweeps, settings)
    path = tmp_path / "fits.json"
    write_fits(path, {"lines": [], "inputs_sha256": key})
    assert stored_fits(path, key) == {"lines": [], "inputs_sha256": key}

    assert fit_key(one_size, rows, sweeps, dataclasses.replace(settings, margin=0.21)) != key
    assert fit_key(one_size, rows[1:], sweeps, settings) != key
    curve = sweeps / f"{DEVICE}_1x0.15" / "25C" / "idvg.csv"
    curve.write_text(curve.read_text().replace("1.8,", "1.80,", 1))
    assert fit_key(one_size, rows, sweeps, settings) != key

    assert stored_fits(path, "another") is None
    path.write_text('{"lines": [')
    assert stored_fits(path, key) is None
    assert stored_fits(tmp_path / "absent.json", key) is None


def test_line_through_two_temperatures_fails(settings):
    with pytest.raises(FitError, match="two: a straight line through 2 temperatures"):
        fit_line([25, 110], [0.7, 0.64], settings, "two")


def test_line_by_hand(settings):
    temps, vts = [25.0, 80.0, 110.0], [0.700, 0.660, 0.640]
    fit = fit_line(temps, vts, settings, "hand")
    slope, intercept = np.polyfit(temps, vts, 1)
    assert fit["slope_V_per_C"]["value"] == pytest.approx(slope, rel=1e-6)
    assert fit["vt_V"]["value"] == pytest.approx(intercept + slope * 25, abs=1e-9)
    residuals = np.polyval((slope, intercept), temps) - vts
    assert fit["rms_mV"] == pytest.approx(np.sqrt(np.mean(residuals ** 2)) * 1000, rel=1e-4)


def test_fit_settings_are_complete(tmp_path):
    path = tmp_path / "devices.toml"
    path.write_text('temperatures = [25, 80]\n[fits]\ntemperature = 110\nmargin = 0.2\n'
                    'max_evaluations = 10\nline_rms_mV = 3\nline_worst_mV = 5\n'
                    'alpha_rms_percent = 2\nalpha_worst_percent = 5\n')
    with pytest.raises(ConfigError, match="the fit temperature 110.0 C was not swept"):
        load_fits(path)
    path.write_text("temperatures = [25]\n[fits]\ntemperature = 25\n")
    with pytest.raises(ConfigError, match="lacks margin, max_evaluations"):
        load_fits(path)


# TABLE AND LOOK-UP

@pytest.fixture(scope="module")
def table():
    return read_table(CASES / "table.csv")


def test_table_corners_all_differ(table):
    values = np.concatenate([vts for _, vts in table.series.values()])
    assert len(set(values.round(9))) == values.size


@pytest.mark.parametrize("temperature, low, high", [
    (52.5, 25.0, 80.0),         # off the grid in the first interval
    (95.0, 80.0, 110.0),        # off the grid in the last interval
    (80.0, 80.0, 80.0),
    (110.0, 110.0, 110.0),
])
@pytest.mark.parametrize("size, vds, method", [
    ((1.0, 0.15), 0.05, "constant_current"), ((1.0, 0.15), 0.05, "max_gm"),
    ((1.0, 0.15), 1.8, "constant_current"), ((0.42, 0.15), 0.05, "constant_current")])
def test_look_up_interpolates_in_temperature(table, temperature, low, high, size, vds, method):
    with open(CASES / "table.csv", newline="") as handle:
        stored = {float(row["temperature_C"]): float(row["Vt_V"]) for row in csv.DictReader(handle)
                  if (row["device"], float(row["W_um"]), float(row["L_um"]), float(row["Vds_V"]),
                      row["method"]) == (DEVICE, *size, vds, method)}
    share = 0.0 if high == low else (temperature - low) / (high - low)
    expected = stored[low] + share * (stored[high] - stored[low])
    assert table.vt(DEVICE, *size, temperature, vds, method) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((DEVICE, 1.0, 0.15, 24.9, 0.05, "max_gm"), "24.9 C is outside the 25 to 110 C"),
    ((DEVICE, 1.0, 0.15, 110.1, 0.05, "max_gm"), "never extrapolated"),
    ((DEVICE, 0.65, 0.15, 25.0, 0.05, "max_gm"), "W/L 0.42/0.15, 1/0.15 um only"),
    ((DEVICE, 1.0, 0.15, 25.0, 1.2, "constant_current"), "at Vds 0.05, 1.8 V only, not 1.2 V"),
    ((DEVICE, 1.0, 0.15, 25.0, 1.8, "max_gm"), "at Vds 0.05 V only, not 1.8 V"),
    ((DEVICE, 1.0, 0.15, 25.0, 0.05, "peak"), "unknown method peak"),
    ("sky130_fd_pr__nfet_01v8_hvt 1.0 0.15 25.0 0.05 max_gm".split(), "holds no "),
])
def test_look_up_outside_the_table_fails(table, arguments, message):
    device, width, length, temperature, vds, method = arguments
    with pytest.raises(TableError, match=message):
        table.vt(device, float(width), float(length), float(temperature), float(vds), method)


def test_table_round_trip_and_damage(one_size, tmp_path):
    rows = extract_table(one_size, SWEEPS)
    assert len(rows) == 3 * 4
    path = write_table(tmp_path / "table.csv", rows)
    assert path.read_text().splitlines()[0] == "device,W_um,L_um,temperature_C,Vds_V,method,Vt_V"
    table = read_table(path)
    for row in rows:
        assert table.vt(DEVICE, WIDTH, LENGTH, row["temperature_C"], row["Vds_V"],
                        row["method"]) == pytest.approx(row["Vt_V"], abs=1e-6)

    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(TableError, match="holds two constant_current rows"):
        read_table(path)
    path.write_text("\n".join([lines[0], lines[1].replace(",0.05,", ",x,")]) + "\n")
    with pytest.raises(TableError, match="line 2 holds a field that is not a number"):
        read_table(path)
    path.write_text("device,Vt\n")
    with pytest.raises(TableError, match="the header is device,Vt"):
        read_table(path)


# COMMAND

def test_vt_without_sweeps_fails_naming_the_file(tmp_path, monkeypatch):
    from serviceage import cli
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    with pytest.raises(SystemExit, match=r"serviceage vt: sky130_fd_pr__nfet_01v8 W=0.42 um "
                                         rf"L=0.15 um at 25 C: {tmp_path}/build/sweeps/.*/idvg.csv is missing"):
        main(["vt"])


def test_report_and_figures_of_one_size(one_size, settings, tmp_path):
    rows = extract_table(one_size, SWEEPS)
    fits = fit_all(one_size, rows, SWEEPS, settings)
    figures = threshold_figures(one_size, rows, fits, SWEEPS, tmp_path / "vt", [])
    assert [figure.name for figure in figures] == [f"{DEVICE}_vt.png", f"{DEVICE}_alpha.png"]
    for figure in figures:
        assert 0 < figure.stat().st_size < FIGURE_BYTES

    leaks = leakage(one_size, SWEEPS)
    leaks.append({**leaks[-1], "device": "sky130_fd_pr__pfet_01v8_lvt", "W_um": 0.42,
                  "L_um": 0.35, "ratio": 0.8})
    text = write_report(tmp_path / "vt.md", one_size, rows, fits, leaks, figures,
                        "serviceage vt").read_text()
    row = next(row for row in rows if row["method"] == "max_gm" and row["temperature_C"] == 80)
    assert "| nfet_01v8 | 1/0.15 | max gm | 0.05 | " in text
    assert f"{row['Vt_V']:.4f}" in text
    for vds in (1.2, 1.8):
        alpha = alpha_fit(fits, DEVICE, WIDTH, LENGTH, vds)["alpha"]["value"]
        assert f"| nfet_01v8 | 1/0.15 | 25 | {vds:g} | " in text and f"{alpha:.3f} ± " in text
    assert ("The closest is pfet_01v8_lvt 0.42/0.35 at 110 C and |Vds| 1.8 V, which leaks "
            "0.800 of its target, within a factor of 1.25 of the crossing.") in text
    assert "](vt/sky130_fd_pr__nfet_01v8_alpha.png)" in text
