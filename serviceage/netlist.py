import math
from collections import Counter
from pathlib import Path

from serviceage.bti.stress import instances, read_stress
from serviceage.bti.wrappers import wrapper_name, wrapper_text
from serviceage.config import load_devices, power_pins, shown_kit_file
from serviceage.errors import ServiceageError
from serviceage.files import digest_line, recorded_digests, sha256_of, shown, write_if_changed


class NetlistError(ServiceageError, ValueError):
    pass


def aged_text(cell, corner, rows, devices, stress, sources=()):
    """The cell with each transistor in the wrapper of its flavour at the shift of its row;
    `stress` is the file the rows were read from."""
    found = instances(cell.netlist, cell.name, devices)
    by_name = {row["instance"]: row for row in rows}
    if sorted(by_name) != sorted(instance.name for instance in found):
        raise NetlistError(f"{cell.name} at {corner.name}: the stress rows name "
                           f"{sorted(by_name)}, the netlist {sorted(i.name for i in found)}")
    replaced = {}
    for instance in found:
        row = by_name[instance.name]
        if (row["device"], row["W_um"], row["L_um"]) != (instance.device, instance.width,
                                                        instance.length):
            raise NetlistError(f"{cell.name} at {corner.name}: the stress row of "
                               f"{instance.name} is for another device or size")
        passed = "".join(f" {name}={value}" for name, value in instance.extra)
        replaced[instance.line] = (
            f"{instance.name} {instance.drain} {instance.gate} {instance.source} "
            f"{instance.body} {wrapper_name(instance.device, devices)} "
            f"w={devices.size_text(instance.width)} l={devices.size_text(instance.length)}"
            f"{passed} dvt={row['shift_mV'] / 1000:.6g}")
    lines = cell.netlist.read_text().splitlines()
    body = [replaced.get(number, line) for number, line in enumerate(lines, 1)]
    used = {instance.device for instance in found}
    wrappers = wrapper_text(devices, only=used)
    aged_by = (f"step {corner.point} of DVFS profile {corner.profile}" if corner.profile
               else f"workload {corner.workload}")
    return (f"* {cell.name} at {corner.name}, devices aged by {aged_by} with "
            f"every input at {corner.stress_level}, written by serviceage netlist from\n"
            f"* {shown(stress)}\n"
            + "".join(f"{line}\n" for line in sources) + wrappers + "\n".join(body) + "\n")


def write_netlists(cells, corners, build_dir, devices=None):
    """The netlist of each cell at each corner; fresh corners take the cell as it is. Every
    cell file is checked before the first netlist is written."""
    devices = devices or load_devices()
    for cell in cells:
        check_cell(cell, devices)
    written = []
    for corner in corners:
        for cell in cells:
            if corner.aged:
                stress = stress_path(cell, corner, build_dir)
                rows = read_stress(stress)
                check_stress(cell, stress)
                sources = [digest_line("*", "cell", cell.netlist),
                           digest_line("*", "stress", stress)]
                text = aged_text(cell, corner, rows, devices, stress, sources)
            else:
                text = (f"* {cell.name} at {corner.name}, fresh devices, written by serviceage "
                        f"netlist\n{digest_line('*', 'cell', cell.netlist)}\n"
                        + cell.netlist.read_text())
            written.append(write_if_changed(Path(build_dir) / corner.name / f"{cell.name}.spice",
                                            text))
    return written


# CELL FILES

def check_cell(cell, devices):
    """A cell file's ports must be its pins in cells.toml and the power pins, and each of its
    transistors a device and size that devices.toml sweeps."""
    number, ports = cell.subckt_line()
    pins = [*cell.inputs, cell.output, *(pin for pin, _ in power_pins())]
    if Counter(ports) != Counter(pins):
        faults = [f"{pin} is missing" for pin in pins if pin not in ports]
        faults += [f"{port} is not a pin" for port in ports if port not in pins]
        faults += [f"{port} is repeated" for port, count in Counter(ports).items() if count > 1]
        raise NetlistError(f"{shown(cell.netlist)}:{number}: .subckt {cell.name} has ports "
                           f"{' '.join(ports)}, where [cell.{cell.name}] of "
                           f"{shown_kit_file('cells.toml')} and the power pins give "
                           f"{' '.join(pins)} ({', '.join(faults)})")
    for instance in instances(cell.netlist, cell.name):
        place = f"{shown(cell.netlist)}:{instance.line}: {instance.name}"
        sizes = devices.sizes.get(instance.device)
        if sizes is None:
            raise NetlistError(f"{place} is a {instance.device}, which "
                               f"{shown_kit_file('devices.toml')} does not sweep")
        if not any(math.isclose(width, instance.width, abs_tol=1e-9)
                   and math.isclose(length, instance.length, abs_tol=1e-9)
                   for width, length in sizes):
            swept = ", ".join(f"{width:g}/{length:g}" for width, length in sizes)
            raise NetlistError(f"{place} has W/L {instance.width:g}/{instance.length:g} um, "
                               f"which {shown_kit_file('devices.toml')} does not sweep for "
                               f"{instance.device} ({swept})")


# STALE NETLISTS

def stress_path(cell, corner, build_dir):
    return Path(build_dir) / "stress" / corner.name / f"{cell.name}.csv"


def check_stress(cell, stress):
    """A stress file must come from the cell file as it is now."""
    recorded = recorded_digests(stress).get("cell")
    if recorded is None:
        raise NetlistError(f"{stress} records no digest of {shown(cell.netlist)}; run "
                           "`serviceage stress` again")
    if recorded != sha256_of(cell.netlist):
        raise NetlistError(f"{stress} was made from another {shown(cell.netlist)}; run "
                           "`serviceage stress` again")


def current_netlist(cell, corner, netlist_dir):
    """build/CORNER/CELL.spice, once its digests match the cell file and, at an aged corner,
    the stress file that it was written from; a stage that simulates it calls this first."""
    path = Path(netlist_dir) / corner.name / f"{cell.name}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: no such file; `serviceage netlist` writes it")
    recorded = recorded_digests(path)
    sources = [("cell", cell.netlist)]
    if corner.aged:
        stress = stress_path(cell, corner, netlist_dir)
        if not stress.is_file():
            raise NetlistError(f"{stress}: no such file; `serviceage stress` writes it")
        check_stress(cell, stress)
        sources.append(("stress", stress))
    for role, source in sources:
        if role not in recorded:
            raise NetlistError(f"{path} records no digest of {shown(source)}; run "
                               "`serviceage netlist` again")
        if recorded[role] != sha256_of(source):
            raise NetlistError(f"{path} was written from another {shown(source)}; run "
                               "`serviceage netlist` again")
    return path
