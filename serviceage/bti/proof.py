import csv
import io
from pathlib import Path

import numpy as np

from serviceage.bti.wrappers import wrapper_name
from serviceage.config import ROOT, model_lines, spice_init
from serviceage.devices.sweeps import describe, drive_sign
from serviceage.devices.vt import constant_current_vt, max_gm_vt
from serviceage.errors import ServiceageError
from serviceage.files import write_atomic
from serviceage.spice.decks import render
from serviceage.spice.runner import Deck, SimulationError, run_decks

BOUND_MV = 1.0
PROOF_VDS = [0.05, 1.2]        # constant-current Vt at both; maximum-gm at the first
COLUMNS = ["device", "W_um", "L_um", "temperature_C", "workload", "class", "requested_mV",
           "method", "vds_V", "fresh_vt_V", "shifted_vt_V", "measured_mV", "error_mV"]


class ProofError(ServiceageError, ValueError):
    pass


def requested_shifts(workloads):
    """(workload, class, shift in V) for every Table I value, with a zero shift first."""
    shifts = [("none", "unshifted", 0.0)]
    for workload in workloads.values():
        shifts.append((workload.name, "aggressive", workload.aggressive_v))
        shifts.append((workload.name, "complementary", workload.complementary_v))
    return shifts


def proof_size(devices, device):
    """The reference width of each flavour (sky130: 1 um)."""
    for width, length in devices.sizes[device]:
        if width == devices.reference_width:
            return width, length
    raise ProofError(f"{device} has no {devices.reference_width:g} um wide size in the device "
                     "table")


# DECKS

def proof_deck(devices, device, temp, shifts, wrappers):
    width, length = proof_size(devices, device)
    sign = drive_sign(devices, device)
    size = f"w={devices.size_text(width)} l={devices.size_text(length)}"
    instances = [f"xfresh d0 g 0 0 {device} {size}", "vd0 d0 0 0"]
    for index, (_, _, shift) in enumerate(shifts, start=1):
        instances += [f"xshift{index} d{index} g 0 0 {wrapper_name(device, devices)} "
                      f"{size} dvt={shift:g}",
                      f"vd{index} d{index} 0 0"]
    drains = [f"vd{index}" for index in range(len(shifts) + 1)]
    grid = devices.grid("vgs", device)
    step = grid[1] - grid[0]
    sweeps = []
    for vds in PROOF_VDS:
        sweeps += [f"alter {drain} dc = {sign * vds:g}" for drain in drains]
        sweeps += [f"dc vg 0 {sign * grid[-1]:g} {sign * step:g}",
                   "wrdata proof.txt " + " ".join(f"i({drain})" for drain in drains)]
    text = render(ROOT / "templates/shift_proof.sp", {
        "DEVICE": device, "W": f"{width:g}", "L": f"{length:g}", "TEMP": f"{temp:g}",
        "MODELS": model_lines(devices), "WRAPPERS": str(Path(wrappers).resolve()),
        "INSTANCES": "\n".join(instances), "SWEEPS": "\n".join(sweeps),
    })
    return Deck(name=f"proof_{device}_{temp:g}C", text=text, init=spice_init(devices),
                data={"proof.txt": len(grid) * len(PROOF_VDS)},
                label="shift proof of " + describe(device, width, length, temp))


# EXTRACTION

def proof_rows(devices, device, temp, shifts, deck, values):
    width, length = proof_size(devices, device)
    sign = drive_sign(devices, device)
    grid = devices.grid("vgs", device)
    columns = np.asarray(values["proof.txt"])
    # with wr_singlescale, wrdata writes the Vgs scale once and then one column a drain
    if columns.shape[0] != len(shifts) + 2:
        raise SimulationError(f"{deck.label}: proof.txt has {columns.shape[0]} columns, "
                              f"expected {len(shifts) + 2}")
    scale = columns[0].reshape(len(PROOF_VDS), len(grid))
    if not np.allclose(sign * scale, grid, rtol=0, atol=1e-9):
        raise SimulationError(f"{deck.label}: Vgs does not run over the planned points")
    currents = -sign * columns[1:].reshape(len(shifts) + 1, len(PROOF_VDS), len(grid))
    rows = []
    for level, vds in enumerate(PROOF_VDS):
        methods = [("constant_current", lambda current: constant_current_vt(
            grid, current, width, length, deck.label))]
        if level == 0:
            methods.append(("max_gm", lambda current: max_gm_vt(grid, current, vds, deck.label)))
        for method, extract in methods:
            fresh = extract(currents[0, level])
            for index, (workload, kind, shift) in enumerate(shifts, start=1):
                shifted = extract(currents[index, level])
                measured = (shifted - fresh) * 1000
                rows.append({
                    "device": device, "W_um": width, "L_um": length, "temperature_C": temp,
                    "workload": workload, "class": kind, "requested_mV": shift * 1000,
                    "method": method, "vds_V": vds, "fresh_vt_V": fresh, "shifted_vt_V": shifted,
                    "measured_mV": measured, "error_mV": measured - shift * 1000,
                })
    return rows


def shift_proof(devices, workloads, out_path, wrappers, build_dir="build", jobs=None):
    shifts = requested_shifts(workloads)
    plans = [(device, temp) for device in sorted(devices.sizes) for temp in devices.temperatures]
    decks = [proof_deck(devices, device, temp, shifts, wrappers) for device, temp in plans]
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    rows = []
    for (device, temp), deck, values in zip(plans, decks, results):
        rows += proof_rows(devices, device, temp, shifts, deck, values)
    write_proof(out_path, rows)
    return rows


# FILE AND CHECK

def write_proof(path, rows):
    out = io.StringIO(newline="")
    writer = csv.DictWriter(out, fieldnames=COLUMNS)
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                         for key, value in row.items()})
    return write_atomic(path, out.getvalue())


def read_proof(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ProofError(f"{path}: columns are {reader.fieldnames}, expected {COLUMNS}")
        rows = []
        for row in reader:
            try:
                for key in ("requested_mV", "measured_mV", "error_mV", "temperature_C", "vds_V"):
                    row[key] = float(row[key])
            except (TypeError, ValueError) as error:
                raise ProofError(f"{path} line {reader.line_num}: {error}") from error
            if not all(np.isfinite([row["requested_mV"], row["measured_mV"], row["error_mV"]])):
                raise ProofError(f"{path} line {reader.line_num}: a figure is not finite")
            rows.append(row)
    if not rows:
        raise ProofError(f"{path} holds no row")
    return rows


def check_proof(path, expected=None, bound_mv=BOUND_MV):
    """Rows whose measured shift misses the requested one by more than the bound or has the
    wrong sign; `expected` lists (device, temperature, requested mV, method) that must be there."""
    if bound_mv > BOUND_MV:
        raise ProofError(f"the shift-proof bound is {BOUND_MV} mV; {bound_mv} is looser")
    rows = read_proof(path)
    failures = []
    for row in rows:
        where = (f"{row['device']} at {row['temperature_C']:g} C, {row['method']} at "
                 f"{row['vds_V']:g} V, {row['requested_mV']:g} mV requested")
        if abs(row["error_mV"]) > bound_mv:
            failures.append(f"{where}: measured {row['measured_mV']:.4f} mV, "
                            f"{row['error_mV']:+.4f} mV off")
        elif row["requested_mV"] != 0 and np.sign(row["measured_mV"]) != np.sign(row["requested_mV"]):
            failures.append(f"{where}: measured {row['measured_mV']:.4f} mV, of the wrong sign")
    if expected is not None:
        found = {(row["device"], row["temperature_C"], round(row["requested_mV"], 6), row["method"])
                 for row in rows}
        for item in expected:
            if (item[0], item[1], round(item[2], 6), item[3]) not in found:
                failures.append(f"no row for {item}")
    return rows, failures


def expected_rows(devices, workloads):
    shifts = requested_shifts(workloads)
    return [(device, temp, shift * 1000, method)
            for device in devices.sizes for temp in devices.temperatures
            for _, _, shift in shifts for method in ("constant_current", "max_gm")]


def worst(rows):
    if not rows:
        raise ProofError("no proof row to judge")
    return max(rows, key=lambda row: abs(row["error_mV"]))
