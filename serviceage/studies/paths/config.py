from dataclasses import dataclass
from pathlib import Path

from serviceage.config import (ROOT, ConfigError, entries, expand, kit_file, number, read_toml,
                               tables, text, whole)

# the routing layers of the wires where paths.toml names none: sky130's
LAYERS = ("met1", "met2")
EDGES = ("rise", "fall")


@dataclass
class Wire:
    net: str
    layer: str
    length_um: float
    segments: int


@dataclass
class PathConfig:
    name: str
    verilog: Path
    input: str
    output: str
    load_pf: float
    slew_ns: float
    edges: list
    wires: list
    tech_lef: str
    ties: dict
    layers: tuple = LAYERS


def load_paths(path=None, root=ROOT):
    """{name: PathConfig} of every timed path, each with the tech LEF its wires are read from."""
    path = path or kit_file("paths.toml")
    data = entries(read_toml(path), path, "the file", ["tech_lef", "path"], ["layers"])
    tech_lef = text(data["tech_lef"], path, "tech_lef")
    layers = data.get("layers", list(LAYERS))
    if (not isinstance(layers, list) or not layers or len(set(layers)) != len(layers)
            or not all(isinstance(name, str) and name for name in layers)):
        raise ConfigError(f"{path}: layers must list the routing layers of the tech LEF, "
                          "once each")
    found = expand(tech_lef, f"tech_lef of {path}")
    if not Path(found).exists():
        raise ConfigError(f"{path}: tech_lef {found} does not exist")
    if not Path(found).is_file():
        raise ConfigError(f"{path}: tech_lef {found} is not a file")
    paths = {}
    for name, row in tables(data["path"], path, "[path]").items():
        place = f"[path.{name}]"
        entries(row, path, place, ["verilog", "input", "output", "load_pf", "slew_ns", "edges",
                                   "wire"], ["ties"])
        edges = row["edges"]
        if (not isinstance(edges, list) or not edges or len(set(edges)) != len(edges)
                or any(edge not in EDGES for edge in edges)):
            raise ConfigError(f"{path}: {place} edges must list rise, fall or both, once each")
        ties = row.get("ties", {})
        if not isinstance(ties, dict) or any(level not in (0, 1) or isinstance(level, bool)
                                             for level in ties.values()):
            raise ConfigError(f"{path}: {place} ties must map port names to 0 or 1")
        load = number(row["load_pf"], path, f"{place} load_pf")
        slew = number(row["slew_ns"], path, f"{place} slew_ns")
        if load < 0 or slew <= 0:
            raise ConfigError(f"{path}: {place} needs load_pf of 0 or more and slew_ns above 0")
        if not isinstance(row["wire"], list):
            raise ConfigError(f"{path}: {place} wire must be an array of tables "
                              f"([[path.{name}.wire]])")
        paths[name] = PathConfig(
            name=name, verilog=Path(root) / text(row["verilog"], path, f"{place} verilog"),
            input=text(row["input"], path, f"{place} input"),
            output=text(row["output"], path, f"{place} output"), load_pf=load, slew_ns=slew,
            edges=list(edges), wires=load_wires(row["wire"], path, place, layers),
            tech_lef=tech_lef, ties=dict(ties), layers=tuple(layers))
    return paths


def load_wires(rows, path, place, layers=LAYERS):
    wires = []
    for index, row in enumerate(rows, 1):
        where = f"{place} wire number {index}"
        entries(row, path, where, ["net", "layer", "length_um", "segments"])
        wire = Wire(net=text(row["net"], path, f"{where} net"),
                    layer=text(row["layer"], path, f"{where} layer"),
                    length_um=number(row["length_um"], path, f"{where} length_um"),
                    segments=whole(row["segments"], path, f"{where} segments"))
        if wire.layer not in layers:
            raise ConfigError(f"{path}: {where} layer must be one of {', '.join(layers)}")
        if wire.length_um <= 0 or wire.segments < 1:
            raise ConfigError(f"{path}: {where} needs a positive length and at least one segment")
        if wire.net in [earlier.net for earlier in wires]:
            raise ConfigError(f"{path}: {where} repeats net {wire.net}")
        wires.append(wire)
    return wires
