import re
from dataclasses import dataclass
from pathlib import Path

from serviceage.config import expand
from serviceage.studies.paths.config import LAYERS
from serviceage.errors import ServiceageError


class LefError(ServiceageError, ValueError):
    pass


TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')
# Layer values are read in these units, the LEF's own
UNITS = {"CAPACITANCE": "PICOFARADS", "RESISTANCE": "OHMS"}
STATEMENTS = {("WIDTH",): "width_um", ("RESISTANCE", "RPERSQ"): "ohm_per_square",
              ("CAPACITANCE", "CPERSQDIST"): "area_pf_per_um2",
              ("EDGECAPACITANCE",): "edge_pf_per_um"}


@dataclass
class Layer:
    name: str
    width_um: float
    ohm_per_square: float
    area_pf_per_um2: float
    edge_pf_per_um: float

    def resistance(self, length_um):
        return self.ohm_per_square * length_um / self.width_um

    def capacitance(self, length_um):
        return (self.area_pf_per_um2 * self.width_um + 2 * self.edge_pf_per_um) * length_um


def read_layers(path, names=LAYERS):
    """{name: Layer} of routing layers of a tech LEF, in um, ohm and pF."""
    shown = path
    try:
        source = Path(expand(path)).read_text()
    except OSError as error:
        raise LefError(f"{shown}: {error.strerror}") from None
    found = statements(source, shown)

    # UNITS
    units = {}
    if ("UNITS",) in found:
        for words in found[found.index(("UNITS",)) + 1:]:
            if words == ("END", "UNITS"):
                break
            if len(words) == 3:
                units[words[0]] = words[1]
    # RPERSQ is in ohms and CPERSQDIST and EDGECAPACITANCE in picofarads by the LEF's own
    # units, so a file that leaves them out of UNITS (sg13g2's tech LEF) is read in them;
    # one that states another unit is refused
    for quantity, unit in UNITS.items():
        if units.get(quantity, unit) != unit:
            raise LefError(f"{shown}: UNITS must state {quantity} {unit} or leave it out, "
                           f"not {units[quantity]}")

    # LAYERS
    layers = {}
    current = None
    for words in found:
        if isinstance(words, tuple) and words[0] == "LAYER":
            if current is not None:
                raise LefError(f"{shown}: LAYER {current} has no END {current}")
            current, values = words[1], {}
            continue
        if current is None:
            continue
        if words == ("END", current):
            if current in names:
                layers[current] = make_layer(current, values, shown)
            current = None
            continue
        for keys, field in STATEMENTS.items():
            if tuple(words[:len(keys)]) == keys and len(words) == len(keys) + 1:
                if field in values:
                    raise LefError(f"{shown}: LAYER {current} states {' '.join(keys)} twice")
                try:
                    values[field] = float(words[-1])
                except ValueError:
                    raise LefError(f"{shown}: LAYER {current} {' '.join(keys)} is "
                                   f"{words[-1]!r}, not a number") from None
    if current is not None:
        raise LefError(f"{shown}: LAYER {current} has no END {current}")
    missing = [name for name in names if name not in layers]
    if missing:
        raise LefError(f"{shown}: no routing layer {', '.join(missing)}")
    return layers


def statements(source, shown="the LEF"):
    """The statements of a LEF file as lists of words, with a block's opening (UNITS, LAYER
    name) and its END line as tuples, because no semicolon ends them."""
    tokens = TOKEN.findall(re.sub(r"#[^\n]*", " ", source))
    found, words = [], []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if not words and token == "PROPERTYDEFINITIONS":
            # its LAYER lines declare properties, not layers (sg13g2's tech LEF has them)
            while index + 1 < len(tokens) and tokens[index:index + 2] != ["END", token]:
                index += 1
            if index + 1 >= len(tokens):
                raise LefError(f"{shown}: PROPERTYDEFINITIONS has no END PROPERTYDEFINITIONS")
            index += 2
            continue
        if token == ";":
            found.append(words)
            words = []
        elif not words and token == "END" and index + 1 < len(tokens):
            found.append(("END", tokens[index + 1]))
            index += 1
        elif (not words and token == "LAYER" and index + 2 < len(tokens)
              and tokens[index + 2] != ";"):
            found.append(("LAYER", tokens[index + 1]))
            index += 1
        elif not words and token == "UNITS":
            found.append(("UNITS",))
        else:
            words.append(token)
        index += 1
    return found


def make_layer(name, values, shown):
    lacking = [" ".join(keys) for keys, field in STATEMENTS.items() if field not in values]
    if lacking:
        raise LefError(f"{shown}: LAYER {name} lacks {', '.join(lacking)}")
    if any(value <= 0 for value in values.values()):
        raise LefError(f"{shown}: LAYER {name} has a value of zero or less")
    return Layer(name, **values)
