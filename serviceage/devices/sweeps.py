from dataclasses import dataclass
from pathlib import Path

import numpy as np

from serviceage.config import ROOT, load_devices, model_lines, spice_init
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed
from serviceage.spice.decks import render
from serviceage.spice.runner import Deck, SimulationError, run_decks

OTHER = {"vgs": "vds", "vds": "vgs"}
KINDS = {"idvg": "vgs", "idvd": "vds"}        # sweep -> swept voltage
SOURCES = {"vgs": "vg", "vds": "vd"}


class SweepError(ServiceageError, ValueError):
    pass


@dataclass
class Sweep:
    swept: str                 # vgs or vds
    bias: np.ndarray           # V, magnitude of the swept voltage
    currents: dict             # V of the stepped voltage -> Id in A, positive in the on state

    @property
    def kind(self):
        return "idvg" if self.swept == "vgs" else "idvd"

    @property
    def stepped(self):
        return OTHER[self.swept]


def size_name(width, length):
    return f"{width:g}x{length:g}"


def describe(device, width, length, temp):
    return f"{device} W={width:g} um L={length:g} um at {temp:g} C"


def drive_sign(devices, device):
    """+1 for an nfet, -1 for a pfet, which is driven with negative Vgs and Vds."""
    return 1 if devices.polarity[device] == "nmos" else -1


def levels(devices, swept, device=None):
    bias = devices.bias(device)
    return bias.vds_levels if swept == "vgs" else bias.vgs_levels


# DECKS

def sweep_lines(devices, kind, sign, device=None):
    """Control lines of one sweep, one dc run per stepped level, appended to KIND.txt."""
    swept = KINDS[kind]
    grid = devices.grid(swept, device)
    step = grid[1] - grid[0]
    lines = [f"* {kind}"]
    for level in levels(devices, swept, device):
        lines += [f"alter {SOURCES[OTHER[swept]]} dc = {sign * level:g}",
                  f"dc {SOURCES[swept]} 0 {sign * grid[-1]:g} {sign * step:g}",
                  f"wrdata {kind}.txt i(vd)"]
    return lines


def sweep_deck(devices, device, width, length, temp):
    sign = drive_sign(devices, device)
    sweeps = []
    for kind in KINDS:
        sweeps += sweep_lines(devices, kind, sign, device)
    text = render(ROOT / "templates/sweep.sp", {
        "DEVICE": device,
        "WIDTH": f"{width:g}",
        "LENGTH": f"{length:g}",
        "W": devices.size_text(width),
        "L": devices.size_text(length),
        "TEMP": f"{temp:g}",
        "MODELS": model_lines(devices),
        "SWEEPS": "\n".join(sweeps),
    })
    data = {f"{kind}.txt": len(devices.grid(swept, device)) * len(levels(devices, swept, device))
            for kind, swept in KINDS.items()}
    return Deck(name=f"sweep_{device}_{size_name(width, length)}_{temp:g}C", text=text,
                init=spice_init(devices),
                data=data, label=describe(device, width, length, temp))


def unpack(devices, deck, kind, columns, sign, device=None):
    """One sweep from the scale and i(vd) columns of its data file, by magnitude."""
    swept = KINDS[kind]
    grid = devices.grid(swept, device)
    scale = np.reshape(columns[0], (-1, len(grid)))
    current = np.reshape(columns[1], (-1, len(grid)))
    for row in scale:
        if not np.allclose(sign * row, grid, rtol=0, atol=1e-9):
            raise SimulationError(f"{deck.label}: {kind} does not run over the planned "
                                  f"{swept} points")
    # ngspice counts i(vd) into the positive node of vd, so an on nfet gives a negative value
    currents = {level: -sign * row
                for level, row in zip(levels(devices, swept, device), current)}
    return Sweep(swept=swept, bias=grid, currents=currents)


# FILES

def write_sweep(path, sweep):
    header = [f"{sweep.swept}_V"] + [f"id_A_{sweep.stepped}_{level:g}" for level in sweep.currents]
    lines = [",".join(header)]
    for index, bias in enumerate(sweep.bias):
        lines.append(",".join([f"{bias:.6g}"]
                              + [f"{current[index]:.10g}" for current in sweep.currents.values()]))
    text = "\n".join(lines) + "\n"
    return write_if_changed(path, text)


def read_sweep(path, devices=None, device=None):
    """A sweep CSV as arrays; a file cut short, a NaN or another grid raises. The device is
    the one of the folder DEVICE_WxL/TEMP/ that holds the file, unless it is given."""
    devices = devices or load_devices()
    path = Path(path)
    device = device or path.parent.parent.name.rsplit("_", 1)[0]
    lines = path.read_text().splitlines()
    header = lines[0].split(",") if lines else []
    if not header or header[0] not in ("vgs_V", "vds_V"):
        raise SweepError(f"{path}: the header does not start with vgs_V or vds_V")
    swept = header[0].removesuffix("_V")
    prefix = f"id_A_{OTHER[swept]}_"

    found = []
    for name in header[1:]:
        if not name.startswith(prefix):
            raise SweepError(f"{path}: column {name} is not {prefix}LEVEL")
        found.append(float(name.removeprefix(prefix)))
    planned = levels(devices, swept, device)
    if len(found) != len(planned) or not np.allclose(found, planned, rtol=0, atol=1e-9):
        raise SweepError(f"{path}: {OTHER[swept]} levels {found} are not the planned {planned}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise SweepError(f"{path}: line {number} has {len(fields)} fields, the header "
                             f"{len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}: line {number} holds a field that is not a number") from None
        rows.append(values)

    grid = devices.grid(swept, device)
    if len(rows) != len(grid):
        raise SweepError(f"{path}: {len(rows)} rows where the sweep has {len(grid)} points")
    table = np.array(rows)
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if bad.size:
        raise SweepError(f"{path}: line {bad[0] + 2} holds a NaN or infinite value")
    if not np.allclose(table[:, 0], grid, rtol=0, atol=1e-9):
        raise SweepError(f"{path}: {swept} does not run from 0 to {grid[-1]:g} V in "
                         f"{grid[1] - grid[0]:g} V steps")
    return Sweep(swept=swept, bias=table[:, 0],
                 currents={level: table[:, index + 1] for index, level in enumerate(found)})


# RUN

def sweep_all(devices, names, out_dir, build_dir="build", jobs=None):
    """Every size of the named devices at every temperature; returns the folder of each."""
    plan = [(device, width, length, temp) for device in names
            for width, length in devices.sizes[device] for temp in devices.temperatures]
    decks = [sweep_deck(devices, *item) for item in plan]
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)

    folders = {}
    for (device, width, length, temp), deck, values in zip(plan, decks, results):
        sign = drive_sign(devices, device)
        folder = Path(out_dir) / f"{device}_{size_name(width, length)}" / f"{temp:g}C"
        for kind in KINDS:
            write_sweep(folder / f"{kind}.csv",
                        unpack(devices, deck, kind, values[f"{kind}.txt"], sign, device))
        folders[(device, width, length, temp)] = folder
    return folders
