import csv
from pathlib import Path

import numpy as np

from serviceage.devices.sweeps import describe, read_sweep, size_name
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed

CURRENT_PER_SQUARE = 100e-9     # A, constant-current criterion times W / L
EQUAL_GM = 1e-8                 # relative, below what ten-digit sweep files resolve
METHODS = ("constant_current", "max_gm")
COLUMNS = ["device", "W_um", "L_um", "temperature_C", "Vds_V", "method", "Vt_V"]


class ExtractionError(ServiceageError, ValueError):
    pass


class TableError(ServiceageError, ValueError):
    pass


def target_current(width, length):
    return CURRENT_PER_SQUARE * width / length


def checked(vgs, current, where):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.ndim != 1 or len(vgs) < 3:
        raise ExtractionError(f"{where}: Vgs and Id must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ExtractionError(f"{where}: the curve holds a NaN or an infinity")
    if np.any(np.diff(vgs) <= 0):
        raise ExtractionError(f"{where}: Vgs does not rise monotonically")
    return vgs, current


# CONSTANT CURRENT

def constant_current_vt(vgs, current, width, length, where="curve"):
    """Vgs at which |Id| = 100 nA * W / L, interpolating log|Id| between the bracketing points."""
    vgs, current = checked(vgs, current, where)
    target = target_current(width, length)
    magnitude = np.abs(current)
    if magnitude[0] >= target:
        raise ExtractionError(f"{where}: |Id| is {magnitude[0]:.4g} A at Vgs = {vgs[0]:g} V, "
                              f"already above the {target:.4g} A target, so there is no crossing")
    above = np.nonzero(magnitude >= target)[0]
    if len(above) == 0:
        raise ExtractionError(f"{where}: |Id| never reaches the {target:.4g} A target "
                              f"(largest {magnitude.max():.4g} A)")
    upper = above[0]
    lower = upper - 1
    if magnitude[lower] <= 0:
        raise ExtractionError(f"{where}: |Id| is zero just below the crossing, so log|Id| "
                              "cannot be interpolated")
    fraction = ((np.log(target) - np.log(magnitude[lower]))
                / (np.log(magnitude[upper]) - np.log(magnitude[lower])))
    return float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


def leakage_ratio(vgs, current, width, length, where="curve"):
    """|Id| at Vgs = 0 as a share of the constant-current target."""
    vgs, current = checked(vgs, current, where)
    if vgs[0] != 0:
        raise ExtractionError(f"{where}: the curve starts at Vgs = {vgs[0]:g} V, not 0 V")
    return float(abs(current[0]) / target_current(width, length))


# MAXIMUM TRANSCONDUCTANCE

def transconductance(vgs, current):
    return np.gradient(current, vgs)


def max_gm_vt(vgs, current, vds, where="curve"):
    """Linear extrapolation at the gm peak: Vt = Vgs(gm max) - Id / gm - Vds / 2."""
    vgs, current = checked(vgs, current, where)
    gm = transconductance(vgs, np.abs(current))
    peak = gm.max()
    if not peak > 0:
        raise ExtractionError(f"{where}: gm is never positive")
    # Adjacent points at the top are one maximum, and Vgs - Id / gm barely moves along them
    top = np.nonzero(gm >= peak * (1 - EQUAL_GM))[0]
    maxima = np.split(top, np.nonzero(np.diff(top) > 1)[0] + 1)
    if len(maxima) > 1:
        places = ", ".join(f"{vgs[points[0]]:g} V" for points in maxima)
        raise ExtractionError(f"{where}: gm has equal maxima at {places}, so its peak is ambiguous")
    if maxima[0][0] == 0 or maxima[0][-1] == len(vgs) - 1:
        end = vgs[0] if maxima[0][0] == 0 else vgs[-1]
        raise ExtractionError(f"{where}: gm is largest at the end of the sweep "
                              f"(Vgs = {end:g} V), so the curve has no gm peak")
    index = maxima[0][0]
    return float(vgs[index] - abs(current[index]) / gm[index] - vds / 2)


# SWEEPS

def linear_vds(devices, device=None):
    return min(devices.bias(device).vds_levels)


def idvg_path(sweeps_dir, device, width, length, temp):
    return Path(sweeps_dir) / f"{device}_{size_name(width, length)}" / f"{temp:g}C" / "idvg.csv"


def idvg(devices, sweeps_dir, device, width, length, temp):
    path = idvg_path(sweeps_dir, device, width, length, temp)
    if not path.is_file():
        raise ExtractionError(f"{describe(device, width, length, temp)}: {path} is missing; "
                              "`serviceage sweep` writes it")
    return read_sweep(path, devices, device)


def reference_size(devices, device):
    sizes = [size for size in devices.sizes[device] if size[0] == devices.reference_width]
    if len(sizes) != 1:
        raise ExtractionError(f"{device} has {len(sizes)} swept sizes of W = "
                              f"{devices.reference_width:g} "
                              "um, where the report needs one")
    return sizes[0]


def curve_name(device, width, length, temp, vds):
    return f"{describe(device, width, length, temp)}, Vds {vds:g} V"


def curves(devices, sweeps_dir):
    """Every swept Id-Vg curve, in the order of the configuration."""
    for device, sizes in devices.sizes.items():
        for width, length in sizes:
            for temp in devices.temperatures:
                sweep = idvg(devices, sweeps_dir, device, width, length, temp)
                for vds, current in sweep.currents.items():
                    yield device, width, length, temp, vds, sweep.bias, current


def extract_table(devices, sweeps_dir):
    """Both thresholds of every swept curve."""
    rows = []
    for device, width, length, temp, vds, bias, current in curves(devices, sweeps_dir):
        place = curve_name(device, width, length, temp, vds)
        found = {"constant_current": constant_current_vt(bias, current, width, length, place)}
        if vds == linear_vds(devices, device):
            found["max_gm"] = max_gm_vt(bias, current, vds, place)
        rows += [{"device": device, "W_um": width, "L_um": length, "temperature_C": temp,
                  "Vds_V": vds, "method": method, "Vt_V": vt} for method, vt in found.items()]
    return rows


def leakage(devices, sweeps_dir):
    """|Id(Vgs = 0)| over the constant-current target of every swept curve."""
    rows = []
    for device, width, length, temp, vds, bias, current in curves(devices, sweeps_dir):
        ratio = leakage_ratio(bias, current, width, length,
                              curve_name(device, width, length, temp, vds))
        rows.append({"device": device, "W_um": width, "L_um": length, "temperature_C": temp,
                     "Vds_V": vds, "ratio": ratio})
    return rows


# TABLE FILE

def write_table(path, rows):
    lines = [",".join(COLUMNS)]
    for row in rows:
        lines.append(f"{row['device']},{row['W_um']:g},{row['L_um']:g},{row['temperature_C']:g},"
                     f"{row['Vds_V']:g},{row['method']},{row['Vt_V']:.6f}")
    text = "\n".join(lines) + "\n"
    return write_if_changed(path, text)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist; `serviceage vt` writes it")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, [])
        if header != COLUMNS:
            raise TableError(f"{path}: the header is {','.join(header)}, not {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}: line {number} has {len(fields)} fields")
            try:
                rows.append({"device": fields[0], "W_um": float(fields[1]),
                             "L_um": float(fields[2]), "temperature_C": float(fields[3]),
                             "Vds_V": float(fields[4]), "method": fields[5],
                             "Vt_V": float(fields[6])})
            except ValueError:
                raise TableError(f"{path}: line {number} holds a field that is not a "
                                 "number") from None
            if not np.isfinite(rows[-1]["Vt_V"]):
                raise TableError(f"{path}: line {number} holds a NaN or infinite Vt")
    return VtTable(rows, str(path))


# LOOK-UP

def key(value):
    return round(float(value), 9)


class VtTable:
    """Thresholds by device, size, Vds and method, interpolated linearly in temperature only."""

    def __init__(self, rows, name="table"):
        self.name = name
        points = {}
        for row in rows:
            if row["method"] not in METHODS:
                raise TableError(f"{name}: unknown method {row['method']}; "
                                 f"known: {', '.join(METHODS)}")
            curve = (row["device"], key(row["W_um"]), key(row["L_um"]), key(row["Vds_V"]),
                     row["method"])
            temp = key(row["temperature_C"])
            if temp in points.setdefault(curve, {}):
                raise TableError(f"{name}: {describe(*curve[:3], temp)} at Vds {curve[3]:g} V "
                                 f"holds two {curve[4]} rows")
            points[curve][temp] = float(row["Vt_V"])
        self.series = {}
        for curve, by_temp in points.items():
            temps = sorted(by_temp)
            self.series[curve] = (np.array(temps), np.array([by_temp[temp] for temp in temps]))

    def vt(self, device, width, length, temperature, vds, method):
        if method not in METHODS:
            raise TableError(f"unknown method {method}; known: {', '.join(METHODS)}")
        devices = sorted({curve[0] for curve in self.series})
        if device not in devices:
            raise TableError(f"{self.name} holds no {device}; it holds {', '.join(devices)}")
        size = (key(width), key(length))
        sizes = sorted({curve[1:3] for curve in self.series if curve[0] == device})
        if size not in sizes:
            listed = ", ".join(f"{swept[0]:g}/{swept[1]:g}" for swept in sizes)
            raise TableError(f"{self.name} holds {device} at W/L {listed} um only, not "
                             f"{width:g}/{length:g}; sizes are not interpolated")
        levels = sorted(curve[3] for curve in self.series
                        if curve[:3] == (device, *size) and curve[4] == method)
        if key(vds) not in levels:
            raise TableError(f"{self.name} holds {method} Vt of {device} at Vds "
                             f"{', '.join(f'{level:g}' for level in levels)} V only, not {vds:g} V")
        temps, vts = self.series[(device, *size, key(vds), method)]
        if not temps[0] <= temperature <= temps[-1]:
            raise TableError(f"{temperature:g} C is outside the {temps[0]:g} to {temps[-1]:g} C of "
                             f"{self.name}; it is never extrapolated")
        return float(np.interp(temperature, temps, vts))
