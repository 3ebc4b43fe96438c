import re
from dataclasses import dataclass, field
from pathlib import Path

from serviceage.config import ROOT, model_lines, power_pins, spice_init, supply_lines
from serviceage.errors import ServiceageError
from serviceage.spice.decks import (ENABLE_START, RAMP_START, pull_lines, pwl_ramp, ramp_after,
                                    render)
from serviceage.spice.runner import Deck

MAX_STEP = 1e-12          # s, fixed for every path run, the reference step of the step study
STAGE_WINDOW = 2e-9       # s, each cell of a path adds this much to the window after the ramp
LEVEL_SHARE = 0.02        # Z of an enable path stands this close to its pulled rail at the edge
RESERVED = {"0", "zpull", "zctl"}       # with the nets of the kit's power pins


def power_nets():
    return {pin.lower() for pin, _ in power_pins()}


class PathDeckError(ServiceageError, ValueError):
    pass


@dataclass
class Node:
    label: str                    # inst:pin or port, as the SPEF and OpenSTA name it
    net: str
    edge: str
    delay: str                    # measure names
    slew: str


@dataclass
class EdgePlan:
    output_edge: str
    output: str                   # delay measure of the output port
    nodes: list = field(default_factory=list)
    level: tuple = None           # (measure, rail in V) of Z before an enable edge


@dataclass
class PathDeck:
    path: str
    corner: str
    deck: Deck
    edges: dict                   # input edge -> EdgePlan


# LOGIC LEVELS

def settle(module, fixed, held=None):
    """Level of every net with the ports at `fixed`; a disabled three-state output takes the
    level that `held` gives its net, the level of the pull on it."""
    known = dict(fixed)
    remaining = list(module.instances)
    while remaining:
        ready = [item for item in remaining
                 if all(isinstance(item.pins[pin], int) or item.pins[pin] in known
                        for pin in item.cell.inputs)]
        if not ready:
            raise PathDeckError(f"module {module.name}: no level reaches "
                                f"{', '.join(item.name for item in remaining)}")
        for item in ready:
            values = {pin: net if isinstance(net, int) else known[net]
                      for pin, net in item.pins.items() if pin in item.cell.inputs}
            output = item.pins[item.cell.output]
            if item.cell.three_state and values[item.cell.three_state] == 1:
                if not held or output not in held:
                    raise PathDeckError(f"module {module.name}: {item.name} is disabled and "
                                        f"nothing holds {output}")
                known[output] = held[output]
            else:
                known[output] = item.cell.evaluate(values)
            remaining.remove(item)
    return known


def edge_of(before, after):
    return "rise" if after > before else "fall"


def switching(path, module, edge):
    """(levels before, levels after, the enabled instance or None) for one input edge."""
    others = [port for port in module.inputs if port != path.input and port not in path.ties]
    if others:
        raise PathDeckError(f"path {path.name}: input {', '.join(others)} is neither the timed "
                            "input nor tied")
    final = 1 if edge == "rise" else 0
    enabled = [item for item in module.instances
               if item.cell.three_state and item.pins[item.cell.three_state] == path.input]
    if enabled and edge == "rise":
        raise PathDeckError(f"path {path.name}: a rising {path.input} disables "
                            f"{enabled[0].name}, and a disable is not a timed path")
    after = settle(module, {path.input: final, **path.ties})
    held = {}
    if enabled:
        output = enabled[0].pins[enabled[0].cell.output]
        held[output] = 1 - after[output]
    before = settle(module, {path.input: 1 - final, **path.ties}, held)
    if before[path.output] == after[path.output]:
        raise PathDeckError(f"path {path.name}: {path.output} does not move on a {edge} of "
                            f"{path.input}")
    for item in module.instances:
        pin = item.cell.three_state
        if pin and item not in enabled and isinstance(item.pins[pin], str) \
                and before[item.pins[pin]] != after[item.pins[pin]]:
            raise PathDeckError(f"path {path.name}: the enable of {item.name} moves inside the "
                                "path, which the deck cannot time")
    return before, after, enabled[0] if enabled else None


# NODES AND WIRES

def spice_node(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def pin_nodes(module, spef):
    """{(instance or None, pin or port): SPICE node} and the wire lines of every SPEF net."""
    nodes = {}
    lines = []
    used = {}
    for net in module.nets():
        ends = [module.driver(net)] + module.loads(net)
        wire = spef.nets.get(net)
        if wire is None:
            for item, pin in ends:
                nodes[(item.name if item else None, pin)] = claim(used, spice_node(net), net)
            continue
        check_conn(module, net, wire, ends)
        names = {node: claim(used, spice_node(node), node) for node in wire.nodes()}
        for item, pin in ends:
            nodes[(item.name if item else None, pin)] = names[f"{item.name}:{pin}" if item else pin]
        lines.append(f"* {net}: {len(wire.resistors)} resistors, {wire.resistance:.6g} ohm, "
                     f"{wire.capacitance:.6g} pF")
        for first, second, ohm in wire.resistors:
            lines.append(f"r{len(lines)} {names[first]} {names[second]} {ohm:.9g}")
        for node, pf in wire.caps.items():
            lines.append(f"c{len(lines)} {names[node]} 0 {pf * 1e-12:.9g}")
    unknown = [net for net in spef.nets if net not in module.nets()]
    if unknown:
        raise PathDeckError(f"the SPEF has nets that module {module.name} lacks: "
                            f"{', '.join(unknown)}")
    return nodes, lines


def claim(used, node, source):
    if node in RESERVED | power_nets() or used.get(node, source) != source:
        raise PathDeckError(f"{source} and {used.get(node, 'the deck')} both become node {node}")
    used[node] = source
    return node


def check_conn(module, net, wire, ends):
    """The *CONN entries of a net are exactly the pins and ports of the Verilog, with their
    directions."""
    wanted = {}
    for item, pin in ends:
        if item is None:
            wanted[pin] = ("P", "I" if pin in module.inputs else "O")
        else:
            wanted[f"{item.name}:{pin}"] = ("I", "O" if pin == item.cell.output else "I")
    found = {node: (kind, direction) for kind, node, direction in wire.connections}
    if found != wanted or len(wire.connections) != len(found):
        raise PathDeckError(
            f"net {net}: the SPEF connects "
            f"{', '.join(f'*{k} {n} {d}' for n, (k, d) in sorted(found.items()))}, the Verilog "
            f"{', '.join(f'*{k} {n} {d}' for n, (k, d) in sorted(wanted.items()))}")


# DECK

def path_deck(path, module, spef, corner, header, netlists):
    """One deck that times every input edge of a path at a corner; netlists maps each cell
    to its build netlist."""
    if module.name != path.name:
        raise PathDeckError(f"{path.verilog} defines module {module.name}, not {path.name}")
    if spef.design != module.name:
        raise PathDeckError(f"the SPEF is for design {spef.design}, not {module.name}")
    if path.input not in module.inputs or path.output not in module.outputs:
        raise PathDeckError(f"module {module.name} has no input {path.input} or output "
                            f"{path.output}")
    nodes, wires = pin_nodes(module, spef)
    vdd = corner.vdd

    # CELLS AND TIES
    power = {pin: pin.lower() for pin, _ in power_pins()}
    # a tie to 0 takes the first ground pin's net and a tie to 1 the last supply pin's, which
    # on sky130 are VGND and VPWR and not the wells
    grounds = [pin.lower() for pin, share in power_pins() if share == 0]
    supplies = [pin.lower() for pin, share in power_pins() if share == 1]
    rails = {0: grounds[0], 1: supplies[-1]}
    instances = []
    for item in module.instances:
        ports = []
        for port in item.cell.ports():
            net = item.pins.get(port)
            if port in power:
                ports.append(power[port])
            elif isinstance(net, int):
                ports.append(rails[net])
            else:
                ports.append(nodes[(item.name, port)])
        instances.append(f"x{item.name} {' '.join(ports)} {item.cell.name}")
    used = sorted({item.cell.name for item in module.instances})
    missing = [name for name in used if name not in netlists]
    if missing:
        raise PathDeckError(f"path {path.name}: no netlist of {', '.join(missing)}")
    input_node = nodes[(None, path.input)]
    output_node = nodes[(None, path.output)]
    sources = [f"vinput {input_node} 0 pwl(0 0 1 0)"]
    for index, (port, level) in enumerate(sorted(path.ties.items())):
        if port not in module.inputs or port == path.input:
            raise PathDeckError(f"path {path.name}: the tie {port} is not another input port")
        sources.append(f"vtie{index} {nodes[(None, port)]} 0 {level * vdd:g}")

    # EDGES
    runs = []
    plans = {}
    saves = {input_node}
    for number, edge in enumerate(path.edges):
        before, after, enabled = switching(path, module, edge)
        stages = sum(before[item.pins[item.cell.output]] != after[item.pins[item.cell.output]]
                     for item in module.instances)
        full = path.slew_ns * 1e-9 * header.derate / (header.slew_high - header.slew_low)
        levels = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        lines = [f"* {path.input} {edge}"]
        if enabled is None:
            start = RAMP_START
            lines.append(f"alter @vinput[pwl] = {pwl_ramp(*levels, start, full)}")
        else:
            start = ENABLE_START
            lines.append(f"alter @vinput[pwl] = {ramp_after({'kind': 'enable'}, levels, start, full)}")
            z_net = enabled.pins[enabled.cell.output]
            z_node = nodes[(enabled.name, enabled.cell.output)]
            z_edge = edge_of(before[z_net], after[z_net])
            if not any(line.startswith("szpull") for line in sources):
                sources += ["vzpull zpull 0 pwl(0 0 1 0)", "vzctl zctl 0 pwl(0 0 1 0)",
                            f"szpull {z_node} zpull zctl 0 serviceage_pull",
                            ".model serviceage_pull sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
            lines += pull_lines({"kind": "enable", "out_edge": z_edge}, vdd)
        stop = start + full + STAGE_WINDOW * stages
        lines.append(f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}")

        plan = EdgePlan(output_edge=edge_of(before[path.output], after[path.output]), output="")
        if enabled is not None:
            plan.level = (f"e{number}_z", 0.0 if z_edge == "rise" else vdd)
            lines.append(f"meas tran e{number}_z find v({z_node}) at={start:.6g}")
            saves.add(z_node)
        for net in module.nets():
            if before[net] == after[net]:
                continue
            net_edge = edge_of(before[net], after[net])
            for item, pin in [module.driver(net)] + module.loads(net):
                if item is None and pin == path.input:
                    continue
                node = nodes[(item.name if item else None, pin)]
                label = f"{item.name}:{pin}" if item else pin
                index = len(plan.nodes)
                measure = Node(label=label, net=net, edge=net_edge, delay=f"e{number}_d{index}",
                               slew=f"e{number}_s{index}")
                first, second = ((header.slew_low, header.slew_high) if net_edge == "rise"
                                 else (header.slew_high, header.slew_low))
                lines += [
                    f"meas tran {measure.delay} trig v({input_node}) val={header.delay_in * vdd:g} "
                    f"{edge}=1 td={start:.6g} targ v({node}) val={header.delay_out * vdd:g} "
                    f"{net_edge}=1 td={start:.6g}",
                    f"meas tran {measure.slew} trig v({node}) val={first * vdd:g} {net_edge}=1 "
                    f"td={start:.6g} targ v({node}) val={second * vdd:g} {net_edge}=1 "
                    f"td={start:.6g}",
                ]
                plan.nodes.append(measure)
                saves.add(node)
                if item is None and pin == path.output:
                    plan.output = measure.delay
        lines.append("destroy all")
        runs += lines
        plans[edge] = plan

    text = render(ROOT / "templates/path.sp", {
        "PATH": path.name,
        "CORNER": corner.name,
        "VDD": f"{vdd:g}",
        "SUPPLIES": supply_lines(f"{vdd:g}"),
        "TEMP": f"{corner.temp:g}",
        "MODELS": model_lines(),
        "NETLISTS": "\n".join(f".include {Path(netlists[name]).resolve()}" for name in used),
        "SOURCES": "\n".join(sources),
        "INSTANCES": "\n".join(instances),
        "WIRES": "\n".join(wires),
        "OUTPUT": output_node,
        "LOAD": f"{path.load_pf * 1e-12:.9g}",
        "SAVES": " ".join(f"v({node})" for node in sorted(saves)),
        "RUNS": "\n".join(runs),
    })
    measures = {}
    for edge, plan in plans.items():
        where = f"path {path.name} at {corner.name}, {path.input} {edge}"
        if plan.level:
            measures[plan.level[0]] = f"{where}, Z before the edge"
        for node in plan.nodes:
            measures[node.delay] = f"{where}, {node.label} {node.edge} delay"
            measures[node.slew] = f"{where}, {node.label} {node.edge} transition"
    deck = Deck(name=f"path_{path.name}_{corner.name}", text=text, init=spice_init(),
                measures=measures,
                label=f"path {path.name} at {corner.name}")
    return PathDeck(path=path.name, corner=corner.name, deck=deck, edges=plans)


def read_delays(path_deck, values, vdd, header):
    """{input edge: output edge, delay and each node's arrival and transition in ns}; Z off
    its pulled rail before an enable edge fails."""
    found = {}
    for edge, plan in path_deck.edges.items():
        if plan.level:
            level = values[plan.level[0]]
            if abs(level - plan.level[1]) > LEVEL_SHARE * vdd:
                raise PathDeckError(
                    f"path {path_deck.path} at {path_deck.corner}: Z stands at {level:.4g} V "
                    f"when the enable starts, more than {LEVEL_SHARE * 100:g} percent of VDD "
                    f"from {plan.level[1]:g} V")
        found[edge] = {
            "output_edge": plan.output_edge,
            "ngspice_ns": values[plan.output] * 1e9,
            "nodes": [{"node": node.label, "net": node.net, "edge": node.edge,
                       "arrival_ns": values[node.delay] * 1e9,
                       "slew_ns": values[node.slew] * 1e9 / header.derate}
                      for node in plan.nodes],
        }
    return found
