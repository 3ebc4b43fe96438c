import math
import re
from dataclasses import dataclass
from pathlib import Path

from serviceage.bti.model import check_anchor
from serviceage.config import ROOT, model_lines, shown_kit_file, spice_init, supply_lines
from serviceage.errors import ServiceageError
from serviceage.files import csv_rows, digest_line, write_if_changed
from serviceage.spice.decks import render
from serviceage.spice.runner import Deck, run_decks

COLUMNS = ["instance", "device", "W_um", "L_um", "Vgs_V", "class", "shift_mV"]
# the transistors of each kit family; the netlist stage holds each to the devices swept
DEVICE_PREFIX = {"sky130": "sky130_fd_pr__", "ihp": "sg13_"}
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$", re.IGNORECASE)


class StressError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    device: str
    width: float                # um
    length: float               # um
    line: int
    extra: tuple = ()           # (name, text) of the parameters past w and l, as written


def instances(netlist_path, cell_name, devices=None):
    """Transistor instances of a cell's subcircuit. Each gives w and l, in um with the kit's
    suffix, and any other parameter only where the kit's gate-source wrapper passes it on."""
    from serviceage.config import current_devices
    devices = devices or current_devices()
    prefix = DEVICE_PREFIX[devices.family]
    path = Path(netlist_path)
    found = []
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell_name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise StressError(f"{path}:{number}: {words[0]} is not a transistor instance "
                              f"(X name, four nodes, a transistor of {devices.kit})")
        device = words[5]
        if not device.startswith(prefix):
            raise StressError(f"{path}:{number}: {words[0]} instances {device}, not a "
                              f"{prefix} device")
        parameters = {}
        for word in words[6:]:
            match = PARAMETER.match(word)
            if not match:
                raise StressError(f"{path}:{number}: cannot read parameter {word!r}")
            parameters[match.group(1).lower()] = match.group(2)
        if "w" not in parameters or "l" not in parameters or \
                any(name not in devices.parameters for name in parameters):
            raise StressError(f"{path}:{number}: {words[0]} gives {', '.join(sorted(parameters))}; "
                              f"it needs w and l, and the gate-source wrapper passes only "
                              f"{', '.join(devices.parameters)}")
        try:
            width = size_value(parameters["w"], devices.length_unit)
            length = size_value(parameters["l"], devices.length_unit)
        except ValueError:
            raise StressError(f"{path}:{number}: w or l of {words[0]} is not a number in um"
                              + (f" with the suffix {devices.length_unit}"
                                 if devices.length_unit else "")) from None
        extra = tuple((name, parameters[name]) for name in devices.parameters[2:]
                      if name in parameters)
        found.append(Instance(words[0], *words[1:5], device, width, length, number, extra))
    if not found:
        raise StressError(f"{path} holds no transistor of {cell_name}")
    return found


def size_value(text, unit):
    """A width or length in um from its instance text, which carries the kit's suffix."""
    if unit:
        if not text.lower().endswith(unit.lower()):
            raise ValueError(text)
        text = text[:-len(unit)]
    return float(text)


def node_name(node, ports):
    """How the operating point names a node of the cell: a port by the deck's net, an inner
    node through the instance. ngspice reads every name in lower case."""
    node = node.lower()
    return node if node in ports else f"xdut.{node}"


def op_deck(cell, corner, level):
    """An operating point of the fresh cell with every input at `level`."""
    ports = [port.lower() for port in cell.ports()]
    nodes = sorted({node.lower() for instance in instances(cell.netlist, cell.name)
                    for node in (instance.drain, instance.gate, instance.source)})
    sources = [f"v{pin.lower()} {pin.lower()} 0 {level * corner.vdd:g}" for pin in cell.inputs]
    prints = []
    measures = {}
    for index, node in enumerate(nodes):
        prints += [f"let n{index} = v({node_name(node, ports)})", f"print n{index}"]
        measures[f"n{index}"] = f"node {node}"
    text = render(ROOT / "templates/stress_op.sp", {
        "CELL": cell.name, "VDD": f"{corner.vdd:g}",
        "SUPPLIES": supply_lines(f"{corner.vdd:g}"), "TEMP": f"{corner.temp:g}",
        "LEVEL": str(level), "MODELS": model_lines(), "NETLIST": str(Path(cell.netlist).resolve()),
        "PORTS": " ".join(ports), "SOURCES": "\n".join(sources), "PRINTS": "\n".join(prints),
    })
    return Deck(name=f"stress_{cell.name}_{corner.name}", text=text, init=spice_init(),
                measures=measures,
                label=f"{cell.name} operating point for {corner.name}"), nodes


def classify(cell, instances_found, voltages, vdd, polarity, workload):
    """Each instance's Vgs, class and shift. The source is the lower of drain and source of an
    nfet and the higher of a pfet, so a series device is judged by its channel's own end."""
    rows = []
    for instance in instances_found:
        if instance.device not in polarity:
            raise StressError(f"{cell.name}: {instance.name} is a {instance.device}, which "
                              f"{shown_kit_file('devices.toml')} does not sweep")
        try:
            gate = float(voltages[instance.gate.lower()])
            ends = (float(voltages[instance.drain.lower()]),
                    float(voltages[instance.source.lower()]))
        except (KeyError, TypeError, ValueError) as error:
            raise StressError(f"{cell.name}: the operating point gives no voltage for a node of "
                              f"{instance.name} ({error})") from None
        if not all(math.isfinite(value) for value in (gate, *ends)):
            raise StressError(f"{cell.name}: the operating point of {instance.name} is not finite")
        if polarity[instance.device] == "nmos":
            vgs = gate - min(ends)
            stressed = vgs > vdd / 2
        else:
            vgs = gate - max(ends)
            stressed = vgs < -vdd / 2
        shift = workload.aggressive_v if stressed else workload.complementary_v
        rows.append({"instance": instance.name, "device": instance.device,
                     "W_um": instance.width, "L_um": instance.length, "Vgs_V": vgs,
                     "class": "aggressive" if stressed else "complementary",
                     "shift_mV": shift * 1000})
    return rows


def write_stress(path, corner, cell, rows):
    if corner.profile:
        source = (f"step {corner.point} of DVFS profile {corner.profile} of "
                  f"{shown_kit_file('dvfs.toml')}")
    else:
        source = f"workload {corner.workload} of config/workloads.csv"
    lines = [f"# Written by serviceage stress: {cell.name} at {corner.name}, every input at "
             f"{corner.stress_level}, {source}",
             digest_line("#", "cell", cell.netlist), ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join([row["instance"], row["device"], f"{row['W_um']:g}",
                               f"{row['L_um']:g}", f"{row['Vgs_V']:.6g}", row["class"],
                               f"{row['shift_mV']:g}"]))
    return write_if_changed(path, "\n".join(lines) + "\n")


def read_stress(path):
    """Rows of a stress CSV; a missing, short or garbled file raises with its place."""
    rows = []
    for number, row in csv_rows(path, COLUMNS, StressError, "; `serviceage stress` writes it"):
        try:
            parsed = {**row, "W_um": float(row["W_um"]), "L_um": float(row["L_um"]),
                      "Vgs_V": float(row["Vgs_V"]), "shift_mV": float(row["shift_mV"])}
        except ValueError:
            raise StressError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(parsed[key]) for key in ("W_um", "L_um", "Vgs_V", "shift_mV")):
            raise StressError(f"{path}:{number}: a field is nan or infinite")
        if parsed["shift_mV"] < 0:
            raise StressError(f"{path}:{number}: shift_mV {row['shift_mV']} is negative")
        if parsed["class"] not in ("aggressive", "complementary"):
            raise StressError(f"{path}:{number}: class {row['class']!r} is neither aggressive nor "
                              "complementary")
        rows.append(parsed)
    if not rows:
        raise StressError(f"{path} holds no instance")
    return rows


def stress_all(cells, corners, devices, workloads, model, out_dir, build_dir="build", jobs=None,
               shifts=None):
    """Operating points of every cell at the supply of each aged corner, and the CSVs. A
    corner of a DVFS profile takes its two classes' shifts from `shifts` ({corner: Workload}),
    a Table I corner from its row of the workloads."""
    aged = [corner for corner in corners if corner.aged]
    check_anchor(model, aged)
    shifts = shifts or {}
    jobs_list = []
    for corner in aged:
        if corner.profile and corner.name not in shifts:
            raise StressError(f"corner {corner.name} of DVFS profile {corner.profile} has no "
                              "shifts; `serviceage dvfs` works them out")
        if not corner.profile and corner.workload not in workloads:
            raise StressError(f"corner {corner.name} names workload {corner.workload}, which "
                              f"config/workloads.csv does not hold")
        for cell in cells:
            deck, nodes = op_deck(cell, corner, corner.stress_level)
            jobs_list.append((corner, cell, deck, nodes))
    results = run_decks([item[2] for item in jobs_list], build_dir=build_dir, jobs=jobs)
    written = []
    for (corner, cell, deck, nodes), values in zip(jobs_list, results):
        voltages = {node: values[f"n{index}"] for index, node in enumerate(nodes)}
        rows = classify(cell, instances(cell.netlist, cell.name), voltages, corner.vdd,
                        devices.polarity, shifts.get(corner.name) or workloads[corner.workload])
        written.append(write_stress(Path(out_dir) / corner.name / f"{cell.name}.csv", corner,
                                    cell, rows))
    return written
