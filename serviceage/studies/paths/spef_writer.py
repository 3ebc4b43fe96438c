from importlib.metadata import version
from pathlib import Path

from serviceage.config import load_cells
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed
from serviceage.studies.paths.lef import read_layers
from serviceage.studies.paths.verilog import read_verilog


class SpefWriteError(ServiceageError, ValueError):
    pass


def ladder(wire, layer, first, last):
    """Nodes, node capacitances (pF) and resistors (ohm) of a wire as a ladder of pi
    segments from node `first` to node `last`."""
    length = wire.length_um / wire.segments
    resistance = layer.resistance(length)
    capacitance = layer.capacitance(length)
    nodes = [first] + [f"{wire.net}:{index}" for index in range(1, wire.segments)] + [last]
    caps = [capacitance / 2] + [capacitance] * (wire.segments - 1) + [capacitance / 2]
    resistors = [(nodes[index], nodes[index + 1], resistance) for index in range(wire.segments)]
    return nodes, caps, resistors


def pin_node(instance, pin):
    return pin if instance is None else f"{instance.name}:{pin}"


def connections(netlist, net):
    """(mark, node, direction) of the net's pins for *CONN. An input port drives its net, so it
    is listed with direction I, as the SPEF standard has it."""
    driver, loads = netlist.driver(net), netlist.loads(net)
    found = [(driver[0], driver[1], "I" if driver[0] is None else "O")]
    found += [(instance, pin, "O" if instance is None else "I") for instance, pin in loads]
    return [("*P" if instance is None else "*I", pin_node(instance, pin), direction)
            for instance, pin, direction in found]


def wired_nets(path_config, netlist):
    """(wire, driver, load) of every wire; a wire on a net that the Verilog lacks, a wire on a
    net with other than one load, or a net between two cells with no wire raises."""
    by_net = {wire.net: wire for wire in path_config.wires}
    nets = netlist.nets()
    unknown = [net for net in by_net if net not in nets]
    if unknown:
        raise SpefWriteError(f"path {path_config.name}: wire on net {', '.join(unknown)}, which "
                             f"{path_config.verilog.name} does not have")
    found = []
    for net in nets:
        driver, loads = netlist.driver(net), netlist.loads(net)
        if net not in by_net:
            if driver[0] is not None and any(load[0] is not None for load in loads):
                raise SpefWriteError(f"path {path_config.name}: net {net} runs between two "
                                     "cells and has no wire")
            continue
        if len(loads) != 1:
            raise SpefWriteError(f"path {path_config.name}: net {net} has {len(loads)} loads; a "
                                 "wire runs from one driver to one load")
        found.append((by_net[net], driver, loads[0]))
    return found


def spef_text(path_config, layers, netlist):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.name}"', '*DATE ""',
             '*VENDOR "serviceage"', '*PROGRAM "serviceage paths"',
             f'*VERSION "{version("serviceage")}"',
             '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} I" for port in netlist.inputs] + [f"{port} O" for port in netlist.outputs]

    for wire, driver, load in wired_nets(path_config, netlist):
        if wire.layer not in layers:
            raise SpefWriteError(f"path {path_config.name}: net {wire.net} is on {wire.layer}, "
                                 "which the tech LEF was not read for")
        first, last = pin_node(*driver), pin_node(*load)
        nodes, caps, resistors = ladder(wire, layers[wire.layer], first, last)
        lines += ["", f"*D_NET {wire.net} {sum(caps):.6g}", "*CONN"]
        lines += [" ".join(words) for words in connections(netlist, wire.net)]
        lines.append("*CAP")
        lines += [f"{index} {node} {cap:.6g}"
                  for index, (node, cap) in enumerate(zip(nodes, caps), 1)]
        lines.append("*RES")
        lines += [f"{index} {start} {end} {value:.6g}"
                  for index, (start, end, value) in enumerate(resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write_spef(path_config, lef, out, cells=None):
    """Write the wires of one path as SPEF. `lef` is the tech LEF's path or its read layers."""
    if cells is None:
        _, cells, _ = load_cells()
    layers = lef if isinstance(lef, dict) else read_layers(lef, path_config.layers)
    netlist = read_verilog(path_config.verilog, cells)
    if netlist.name != path_config.name:
        raise SpefWriteError(f"{path_config.verilog} holds module {netlist.name}, not "
                             f"{path_config.name}")
    for port, role in ((path_config.input, "input"), (path_config.output, "output")):
        if port not in getattr(netlist, f"{role}s"):
            raise SpefWriteError(f"path {path_config.name}: {port} is not an {role} port of "
                                 f"{path_config.verilog.name}")
    return write_if_changed(Path(out), spef_text(path_config, layers, netlist))
