from pathlib import Path

from serviceage.bti.stress import instances, read_stress
from serviceage.bti.wrappers import wrapper_name, wrapper_text
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed


class NetlistError(ServiceageError, ValueError):
    pass


def aged_text(cell, corner, rows, devices):
    """The cell with each transistor in the wrapper of its flavour at the shift of its row."""
    found = instances(cell.netlist, cell.name)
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
        replaced[instance.line] = (
            f"{instance.name} {instance.drain} {instance.gate} {instance.source} "
            f"{instance.body} {wrapper_name(instance.device)} w={instance.width:g} "
            f"l={instance.length:g} dvt={row['shift_mV'] / 1000:.6g}")
    lines = cell.netlist.read_text().splitlines()
    body = [replaced.get(number, line) for number, line in enumerate(lines, 1)]
    used = {instance.device for instance in found}
    wrappers = wrapper_text(devices, only=used)
    return (f"* {cell.name} at {corner.name}, devices aged by workload {corner.workload} with "
            f"every input at {corner.stress_level}, written by serviceage netlist from\n"
            f"* build/stress/{corner.name}/{cell.name}.csv\n" + wrappers + "\n".join(body) + "\n")


def write_netlists(cells, corners, build_dir, devices=None):
    """The netlist of each cell at each corner; fresh corners take the cell as it is."""
    written = []
    for corner in corners:
        for cell in cells:
            if corner.aged:
                if devices is None:
                    raise NetlistError(f"{corner.name} is aged, and no device table was given")
                rows = read_stress(Path(build_dir) / "stress" / corner.name / f"{cell.name}.csv")
                text = aged_text(cell, corner, rows, devices)
            else:
                text = (f"* {cell.name} at {corner.name}, fresh devices, written by serviceage "
                        "netlist\n" + cell.netlist.read_text())
            written.append(write_if_changed(Path(build_dir) / corner.name / f"{cell.name}.spice",
                                            text))
    return written
