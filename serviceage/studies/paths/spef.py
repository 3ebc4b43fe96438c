import re
from dataclasses import dataclass, field
from pathlib import Path

from serviceage.errors import ServiceageError

UNITS = {
    "*T_UNIT": {"NS": 1.0, "PS": 1e-3},
    "*C_UNIT": {"PF": 1.0, "FF": 1e-3},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
HEADER_KEYS = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", *UNITS}
DIRECTIONS = {"I", "O", "B"}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
MAPPED = re.compile(r"^\*(\d+)(.*)$")


class SpefError(ServiceageError, ValueError):
    pass


@dataclass
class SpefNet:
    name: str
    total_pf: float
    connections: list = field(default_factory=list)   # (kind P or I, node, direction)
    caps: dict = field(default_factory=dict)            # node -> pF to ground
    resistors: list = field(default_factory=list)      # (node, node, ohm)

    def nodes(self):
        found = {node: None for _, node, _ in self.connections}
        found.update((node, None) for node in self.caps)
        for first, second, _ in self.resistors:
            found.update({first: None, second: None})
        return list(found)

    @property
    def resistance(self):
        return sum(ohm for _, _, ohm in self.resistors)

    @property
    def capacitance(self):
        return sum(self.caps.values())


@dataclass
class Spef:
    design: str
    ports: dict                  # port -> direction
    nets: dict                   # net -> SpefNet


def read_spef(path):
    """The nets of a SPEF file with values in ohm and pF; every line must be understood."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such file")
    reader = Reader(path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("//")[0].split()
        if words:
            reader.line(number, words)
    return reader.finish()


class Reader:
    def __init__(self, path):
        self.path = path
        self.header = {}
        self.scale = {}
        self.names = {}
        self.ports = {}
        self.nets = {}
        self.section = "header"
        self.net = None
        self.number = 0

    def fail(self, message):
        raise SpefError(f"{self.path}:{self.number}: {message}")

    def value(self, word, unit):
        if not NUMBER.match(word):
            self.fail(f"{word!r} is not a number")
        return float(word) * self.scale[unit]

    def name(self, word):
        """A name with its *NAME_MAP index replaced, keeping any :pin after it."""
        match = MAPPED.match(word)
        if not match:
            return word
        if match.group(1) not in self.names:
            self.fail(f"{word} uses the index *{match.group(1)}, which *NAME_MAP does not define")
        return self.names[match.group(1)] + match.group(2)

    # LINES

    def line(self, number, words):
        self.number = number
        key = words[0]
        if key in HEADER_KEYS:
            self.header_line(words)
        elif key == "*NAME_MAP":
            self.start("name_map", words, 1)
        elif key == "*PORTS":
            self.start("ports", words, 1)
        elif key == "*D_NET":
            self.start_net(words)
        elif key in ("*CONN", "*CAP", "*RES"):
            if self.net is None or len(words) != 1:
                self.fail(f"{key} outside a *D_NET or with words after it")
            order = ["conn", "cap", "res"]
            wanted = key[1:].lower()
            if self.section in order and order.index(wanted) <= order.index(self.section):
                self.fail(f"{key} out of order in *D_NET {self.net.name}")
            self.section = wanted
        elif key == "*END":
            if self.net is None or len(words) != 1:
                self.fail("*END without a *D_NET")
            self.nets[self.net.name] = self.net
            self.net = None
            self.section = "nets"
        elif key in ("*INDUC", "*R_NET", "*D_PNET", "*R_PNET", "*POWER_NETS", "*GROUND_NETS"):
            self.fail(f"{key} is not read: our wires have no inductance, reduced or power nets")
        elif self.section == "name_map":
            self.name_map_line(words)
        elif self.section == "ports":
            self.port_line(words)
        elif self.section == "conn":
            self.conn_line(words)
        elif self.section == "cap":
            self.cap_line(words)
        elif self.section == "res":
            self.res_line(words)
        else:
            self.fail(f"cannot read {' '.join(words)!r}")

    def header_line(self, words):
        key = words[0]
        if self.section != "header":
            self.fail(f"{key} after the header")
        if key in self.header:
            self.fail(f"{key} given twice")
        if key in UNITS:
            if len(words) != 3 or not NUMBER.match(words[1]) or words[2].upper() not in UNITS[key]:
                self.fail(f"{key} must be a number and one of {', '.join(UNITS[key])}")
            self.scale[key] = float(words[1]) * UNITS[key][words[2].upper()]
        elif len(words) < 2:
            self.fail(f"{key} has no value")
        self.header[key] = words[1:]

    def start(self, section, words, count):
        if len(words) != count:
            self.fail(f"{words[0]} takes no value")
        order = ["header", "name_map", "ports"]
        if self.section not in order or order.index(section) <= order.index(self.section):
            self.fail(f"{words[0]} out of order")
        self.check_header()
        self.section = section

    def check_header(self):
        missing = [key for key in ("*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*T_UNIT",
                                   "*C_UNIT", "*R_UNIT") if key not in self.header]
        if missing:
            self.fail(f"the header lacks {', '.join(missing)}")
        if self.header["*DELIMITER"] != [":"] or self.header["*DIVIDER"] != ["/"]:
            self.fail("only *DIVIDER / and *DELIMITER : are read")

    def name_map_line(self, words):
        if len(words) != 2 or not re.match(r"^\*\d+$", words[0]):
            self.fail(f"a *NAME_MAP entry is *INDEX NAME, not {' '.join(words)!r}")
        index = words[0][1:]
        if index in self.names:
            self.fail(f"*NAME_MAP defines *{index} twice")
        self.names[index] = words[1]

    def port_line(self, words):
        if len(words) < 2 or words[1] not in DIRECTIONS:
            self.fail(f"a port entry is NAME I|O|B, not {' '.join(words)!r}")
        self.ports[self.name(words[0])] = words[1]
        self.extras(words[2:])

    def start_net(self, words):
        if self.section == "header":
            self.check_header()
        if self.net is not None:
            self.fail(f"*D_NET before the *END of {self.net.name}")
        if len(words) != 3:
            self.fail("*D_NET must give the net and its total capacitance")
        name = self.name(words[1])
        if name in self.nets:
            self.fail(f"net {name} has a second *D_NET")
        self.net = SpefNet(name=name, total_pf=self.value(words[2], "*C_UNIT"))
        self.section = "d_net"

    def conn_line(self, words):
        if len(words) < 3 or words[0] not in ("*P", "*I") or words[2] not in DIRECTIONS:
            self.fail(f"a *CONN entry is *P|*I NODE I|O|B, not {' '.join(words)!r}")
        node = self.name(words[1])
        if words[0] == "*I" and node.count(":") != 1:
            self.fail(f"*I {node} is not INSTANCE:PIN")
        if words[0] == "*P" and ":" in node:
            self.fail(f"*P {node} names a pin; a port has no delimiter")
        self.net.connections.append((words[0][1:], node, words[2]))
        self.extras(words[3:])

    def extras(self, words):
        """*C x y, *L cap, *S slew slew and *D cell after a port or pin; only their shape is read."""
        sizes = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
        index = 0
        while index < len(words):
            key = words[index]
            if key not in sizes:
                self.fail(f"cannot read {' '.join(words[index:])!r}")
            values = words[index + 1:index + 1 + sizes[key]]
            if len(values) != sizes[key] or (key != "*D" and not all(map(NUMBER.match, values))):
                self.fail(f"{key} needs {sizes[key]} value(s)")
            index += 1 + sizes[key]

    def entry(self, words, kind):
        if len(words) not in ((3, 4) if kind == "*CAP" else (4,)):
            self.fail(f"a {kind} entry is INDEX NODE " + ("[NODE] " if kind == "*CAP" else "NODE ")
                      + f"VALUE, not {' '.join(words)!r}")
        if not words[0].isdigit():
            self.fail(f"the {kind} index {words[0]!r} is not a whole number")
        return [self.name(word) for word in words[1:-1]], words[-1]

    def cap_line(self, words):
        nodes, value = self.entry(words, "*CAP")
        if len(nodes) == 2:
            self.fail(f"coupling capacitance between {nodes[0]} and {nodes[1]} is not read")
        node = nodes[0]
        self.node_of_net(node)
        self.net.caps[node] = self.net.caps.get(node, 0.0) + self.value(value, "*C_UNIT")

    def res_line(self, words):
        nodes, value = self.entry(words, "*RES")
        for node in nodes:
            self.node_of_net(node)
        if nodes[0] == nodes[1]:
            self.fail(f"resistor from {nodes[0]} to itself")
        ohm = self.value(value, "*R_UNIT")
        if ohm <= 0:
            self.fail(f"resistor of {ohm:g} ohm")
        self.net.resistors.append((nodes[0], nodes[1], ohm))

    def node_of_net(self, node):
        """An internal node is NET:INDEX; a pin must be one of the net's *CONN entries."""
        pins = {name for _, name, _ in self.net.connections}
        if node in pins:
            return
        net, _, index = node.rpartition(":")
        if net != self.net.name or not index.isdigit():
            self.fail(f"node {node} is neither a *CONN entry of {self.net.name} nor "
                      f"{self.net.name}:INDEX")

    def finish(self):
        if self.net is not None:
            self.fail(f"the file ends inside *D_NET {self.net.name}")
        if self.section == "header":
            self.check_header()
        if not self.nets:
            self.fail("no *D_NET")
        for net in self.nets.values():
            check_net(self.path, net)
        return Spef(design=self.header["*DESIGN"][0].strip('"'), ports=self.ports,
                    nets=self.nets)


def check_net(path, net):
    """Each net is one tree joining its pins, and its total is the sum of its caps."""
    if not net.connections:
        raise SpefError(f"{path}: *D_NET {net.name} has no *CONN entry")
    if abs(net.capacitance - net.total_pf) > 1e-5 * max(net.total_pf, 1e-6):
        raise SpefError(f"{path}: *D_NET {net.name} gives {net.total_pf:g} pF in all, its "
                        f"*CAP entries {net.capacitance:g} pF")
    nodes = net.nodes()
    groups = {node: node for node in nodes}

    def root(node):
        while groups[node] != node:
            node = groups[node]
        return node

    for first, second, _ in net.resistors:
        a, b = root(first), root(second)
        if a == b:
            raise SpefError(f"{path}: *D_NET {net.name} has a loop of resistors through "
                            f"{first} and {second}")
        groups[a] = b
    if len({root(node) for node in nodes}) > 1:
        loose = [node for node in nodes if root(node) != root(nodes[0])]
        raise SpefError(f"{path}: *D_NET {net.name} leaves {', '.join(loose)} unconnected")
