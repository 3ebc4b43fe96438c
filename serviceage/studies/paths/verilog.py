import re
from dataclasses import dataclass, field
from pathlib import Path

from serviceage.config import shown_kit_file
from serviceage.errors import ServiceageError

IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
CONNECTION = re.compile(r"^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()\s]*)\s*\)$")
CONSTANTS = {"1'b0": 0, "1'b1": 1}


class VerilogError(ServiceageError, ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: object                 # serviceage.config.Cell
    pins: dict                   # pin -> net name, or 0 / 1 for a tie


@dataclass
class Module:
    name: str
    inputs: list
    outputs: list
    wires: list
    instances: list = field(default_factory=list)

    def nets(self):
        return self.inputs + self.outputs + self.wires

    def driver(self, net):
        """(instance, pin) driving a net, or (None, port) for an input port."""
        if net in self.inputs:
            return None, net
        for instance in self.instances:
            if instance.pins[instance.cell.output] == net:
                return instance, instance.cell.output
        raise VerilogError(f"module {self.name}: net {net} has no driver")

    def loads(self, net):
        """(instance, pin) of every cell input on a net, and (None, port) for an output port."""
        found = [(instance, pin) for instance in self.instances
                 for pin in instance.cell.inputs if instance.pins[pin] == net]
        if net in self.outputs:
            found.append((None, net))
        return found


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.strip()
    if not text.endswith("endmodule"):
        raise VerilogError("the module does not end with endmodule")
    body = text[:-len("endmodule")]
    if "endmodule" in body or body.count("module") != 1:
        raise VerilogError("one module a file is read")
    parts = [" ".join(part.split()) for part in body.split(";")]
    if parts[-1]:
        raise VerilogError(f"no ; after {parts[-1]!r}")
    return parts[:-1]


def names(text, where):
    found = [name.strip() for name in text.split(",")]
    for name in found:
        if not IDENTIFIER.match(name):
            raise VerilogError(f"{where}: {name!r} is not a plain scalar name")
    return found


def read_verilog(path, cells):
    """The structural module of one of our path files, checked against the cells it uses."""
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no such file")
    try:
        return parse(path.read_text(), cells)
    except VerilogError as error:
        raise VerilogError(f"{path}: {error}") from None


def parse(text, cells):
    parts = statements(text)
    header = re.match(r"^module ([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$", parts[0])
    if not header:
        raise VerilogError(f"cannot read the module line {parts[0]!r}")
    module = Module(name=header.group(1), inputs=[], outputs=[], wires=[])
    listed = names(header.group(2), "module line")
    declared = set()

    for part in parts[1:]:
        keyword, _, rest = part.partition(" ")
        if keyword in ("input", "output", "wire"):
            for name in names(rest, keyword):
                if name in declared:
                    raise VerilogError(f"{name} is declared twice")
                declared.add(name)
                {"input": module.inputs, "output": module.outputs,
                 "wire": module.wires}[keyword].append(name)
        elif keyword in cells:
            module.instances.append(instance(cells[keyword], rest))
        elif IDENTIFIER.match(keyword) and re.match(r"^\S+ ?\(", rest):
            raise VerilogError(f"unknown cell {keyword}; {shown_kit_file('cells.toml')} defines "
                               f"{', '.join(cells)}")
        else:
            raise VerilogError(f"cannot read {part!r}")

    if sorted(listed) != sorted(module.inputs + module.outputs):
        raise VerilogError(f"the module line lists {', '.join(listed)}, the declarations "
                           f"{', '.join(module.inputs + module.outputs)}")
    check(module)
    return module


def instance(cell, text):
    match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$", text)
    if not match:
        raise VerilogError(f"cannot read the instance {cell.name} {text!r}")
    pins = {}
    for item in match.group(2).split(","):
        connection = CONNECTION.match(item.strip())
        if not connection:
            raise VerilogError(f"{match.group(1)}: {item.strip()!r} is not a named connection "
                               ".PIN(NET)")
        pin, net = connection.groups()
        if pin in pins:
            raise VerilogError(f"{match.group(1)}: pin {pin} is connected twice")
        if net in CONSTANTS:
            net = CONSTANTS[net]
        elif not IDENTIFIER.match(net):
            raise VerilogError(f"{match.group(1)}: {pin} is connected to {net!r}, which is "
                               "neither a net nor 1'b0 or 1'b1")
        pins[pin] = net
    wanted = cell.inputs + [cell.output]
    unknown = [pin for pin in pins if pin not in wanted]
    missing = [pin for pin in wanted if pin not in pins]
    if unknown or missing:
        raise VerilogError(f"{match.group(1)} ({cell.name}): "
                           + "; ".join(part for part in [
                               f"unknown pin {', '.join(unknown)}" if unknown else "",
                               f"pin {', '.join(missing)} not connected" if missing else ""]
                               if part))
    if not isinstance(pins[cell.output], str):
        raise VerilogError(f"{match.group(1)}: the output {cell.output} is tied to a constant")
    return Instance(name=match.group(1), cell=cell, pins=pins)


def check(module):
    """Every net declared, driven once and read at least once."""
    seen = set()
    for item in module.instances:
        if item.name in seen:
            raise VerilogError(f"instance {item.name} appears twice")
        seen.add(item.name)
        for pin, net in item.pins.items():
            if isinstance(net, str) and net not in module.nets():
                raise VerilogError(f"{item.name}.{pin} uses {net}, which is not declared")
    for net in module.nets():
        drivers = [item for item in module.instances if item.pins[item.cell.output] == net]
        if net in module.inputs:
            drivers.append(None)
        if len(drivers) != 1:
            raise VerilogError(f"net {net} has {len(drivers)} drivers" if drivers
                               else f"net {net} dangles: nothing drives it")
        if not module.loads(net):
            raise VerilogError(f"net {net} dangles: nothing reads it")
