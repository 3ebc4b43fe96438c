import functools
import itertools
import os
import re
import tomllib
from collections import namedtuple
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from serviceage.errors import ServiceageError

ROOT = Path(__file__).resolve().parent.parent

# Parameters and files of the tt section of libs.tech/combined/sky130.lib.spice. Including
# them one by one loads in about 0.4 s, where `.lib sky130.lib.spice tt` takes 8 to 10 s.
TT_PARAMS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
             "mismatch_factor=1"]
TT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


class ConfigError(ServiceageError, ValueError):
    pass


# KITS

DEFAULT_KIT = "sky130"
KIT = DEFAULT_KIT               # the kit of this run, set by `serviceage --kit`


def use_kit(name):
    """Make `name` the kit of this run; a kit without its configuration folder stops with one
    line. Its cells folder is needed only where cells are read."""
    global KIT
    if not name or "/" in name or not (ROOT / "config" / name).is_dir():
        raise ConfigError(f"kit {name!r} has no folder config/{name}; the kits are "
                          f"{', '.join(known_kits())}")
    KIT = name


def known_kits():
    return sorted(path.name for path in (ROOT / "config").iterdir() if path.is_dir())


def kit_file(name):
    """A configuration file of the kit of this run."""
    return ROOT / "config" / KIT / name


def kit_cells():
    return ROOT / "cells" / KIT


def shown_kit_file(name):
    """How messages name a configuration file of the kit: config/sky130/cells.toml."""
    return f"config/{KIT}/{name}"


VARIABLE = re.compile(r"\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?")
TOML_PLACE = re.compile(r"^(.*) \(at line (\d+), column (\d+)\)$")


def expand(path, source=None):
    """A path with its environment variables filled in; an unset one raises, naming the file."""
    unset = [name for name in VARIABLE.findall(str(path)) if name not in os.environ]
    if unset:
        where = f" ({source})" if source else ""
        raise ConfigError(f"{', '.join(unset)} is not set, so {path}{where} cannot be found")
    return os.path.expandvars(str(path))


def read_toml(path):
    """A TOML file; a missing or garbled one raises with its name and the line and column."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        match = TOML_PLACE.match(str(error))
        if match:
            message, line, column = match.groups()
            raise ConfigError(f"{path}:{line}:{column}: {message}") from None
        raise ConfigError(f"{path}: {error}") from None


def entries(data, path, section, required, optional=()):
    """The keys of one table, each required key present and no unknown key."""
    if not isinstance(data, dict):
        raise ConfigError(f"{path}: {section} is not a table")
    missing = [key for key in required if key not in data]
    if missing:
        raise ConfigError(f"{path}: {section} lacks {', '.join(missing)}")
    unknown = [key for key in data if key not in required and key not in optional]
    if unknown:
        raise ConfigError(f"{path}: {section} has unknown key {', '.join(unknown)}")
    return data


def tables(data, path, section):
    if not isinstance(data, dict) or not data:
        raise ConfigError(f"{path}: {section} must hold at least one table")
    return data


def number(value, path, place):
    """A TOML number; a quoted one ("1.8") or a boolean is refused with its place."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{path}: {place} must be a number, not {value!r}")
    return float(value)


def whole(value, path, place):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ConfigError(f"{path}: {place} must be a whole number, not {value!r}")
    return value


def text(value, path, place):
    if not isinstance(value, str):
        raise ConfigError(f"{path}: {place} must be a string, not {value!r}")
    return value


def numbers(values, path, place, ascending=False):
    """A list of positive numbers, strictly ascending where an axis needs it."""
    if (not isinstance(values, list) or not values
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       for value in values)):
        raise ConfigError(f"{path}: {place} must be a list of numbers")
    if ascending and any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ConfigError(f"{path}: {place} must rise from one value to the next")
    if ascending and values[0] <= 0:
        raise ConfigError(f"{path}: {place} must be positive")
    return [float(value) for value in values]


def model_lines(devices=None):
    """The lines of a deck that load the kit's typical device models: on sky130 the files of
    the tt section of the combined models one by one, on sg13g2 the sections that
    devices.toml names."""
    devices = devices or load_devices()
    if devices.family == "ihp":
        lines = []
        for library, section in devices.libraries:
            path = expand(library, f"[models] lib of {shown_kit_file('devices.toml')}")
            if not os.path.isfile(path):
                raise ConfigError(f"model library {path} ([models] lib of "
                                  f"{shown_kit_file('devices.toml')}) does not exist")
            lines.append(f".lib {path} {section}")
        return "\n".join(lines)
    combined = expand(devices.combined)
    lines = [f".param {param}" for param in TT_PARAMS]
    for name in TT_FILES:
        path = os.path.join(combined, name)
        if not os.path.isfile(path):
            raise ConfigError(f"model file {path} of the tt section is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def spice_init(devices=None):
    """The start-up lines of a deck of the kit, or "" for the runner's own (sky130). An sg13g2
    deck loads the kit's compiled models; a missing one stops with its name."""
    devices = devices or load_devices()
    if devices.family != "ihp":
        return ""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for osdi in devices.osdi:
        path = expand(osdi, f"[models] osdi of {shown_kit_file('devices.toml')}")
        if not os.path.isfile(path):
            raise ConfigError(f"compiled model {path} ([models] osdi of "
                              f"{shown_kit_file('devices.toml')}) does not exist")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


# CORNERS

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    axes: str
    workload: str = ""              # a row of config/workloads.csv, for an aged corner
    stress_level: int = 0           # the level every input holds while the devices age
    profile: str = ""               # a DVFS profile of config/KIT/dvfs.toml, for a guard-band corner
    point: int = 0                  # the step of that profile whose start the corner holds

    @property
    def aged(self):
        return bool(self.workload)


def load_corners(path=None):
    path = path or kit_file("corners.toml")
    data = entries(read_toml(path), path, "the file", ["corner"])
    if not isinstance(data["corner"], list):
        raise ConfigError(f"{path}: corner must be an array of tables ([[corner]])")
    corners = {}
    for index, row in enumerate(data["corner"], 1):
        place = f"[[corner]] number {index}"
        entries(row, path, place, ["name", "process", "vdd", "temp", "axes"],
                ["workload", "stress_level", "profile", "point"])
        name = text(row["name"], path, f"{place} name")
        named = f"{place} ({name})"
        corner = Corner(name=name, process=text(row["process"], path, f"{named} process"),
                        vdd=number(row["vdd"], path, f"{named} vdd"),
                        temp=number(row["temp"], path, f"{named} temp"),
                        axes=text(row["axes"], path, f"{named} axes"),
                        workload=text(row.get("workload", ""), path, f"{named} workload"),
                        stress_level=whole(row.get("stress_level", 0), path,
                                           f"{named} stress_level"),
                        profile=text(row.get("profile", ""), path, f"{named} profile"),
                        point=whole(row.get("point", 0), path, f"{named} point"))
        if bool(corner.profile) != bool(corner.point) or (corner.profile and not corner.workload):
            raise ConfigError(f"{path}: {named} needs a profile, a point and a workload "
                              "together, or none of profile and point")
        if corner.stress_level not in (0, 1):
            raise ConfigError(f"{path}: {named} stress_level must be 0 or 1")
        if corner.name in corners:
            raise ConfigError(f"{path}: {place} repeats corner {corner.name}")
        corners[corner.name] = corner
    return corners


def corner_axes(axes, corner):
    if corner.axes not in axes:
        raise ConfigError(f"corner {corner.name} uses axes {corner.axes}, which "
                          f"{shown_kit_file('cells.toml')} does not define (it has "
                          f"{', '.join(sorted(axes))})")
    return axes[corner.axes]


# DEVICES

SUBCKT_LINE = re.compile(r"^\.(subckt|ends)\b\s*(\S*)", re.IGNORECASE)
BINNED_MODEL_LINE = re.compile(r"^\.model\s+\S+\.\d+\s+([np]mos)\b", re.IGNORECASE)
PSP_MODEL_LINE = re.compile(r"^\.model\s+\S+\s+psp103va\s+type\s*=\s*([+-]?1)\b",
                            re.IGNORECASE)
FAMILIES = {"sky130A": "sky130", "ihp-sg13g2": "ihp"}
# the transistor models of each sg13g2 device class, under libs.tech/ngspice/models
IHP_MODEL_FILES = ("sg13g2_moslv_mod.lib", "sg13g2_moshv_mod.lib")
Bias = namedtuple("Bias", "vdd vds_levels vgs_levels")


@dataclass
class Devices:
    kit: str
    vdd: float
    rated_vdd: float
    temperatures: list
    vgs_step: float
    vds_levels: list           # Id-Vg curves
    vds_step: float
    vgs_levels: list           # Id-Vd curves
    sizes: dict                # device -> [(W, L)] in um
    polarity: dict             # device -> nmos or pmos, as the kit's models say
    biases: dict = field(default_factory=dict)     # device -> Bias where it differs
    length_unit: str = ""      # the suffix of W and L in an instance line (sg13g2: u)
    parameters: tuple = ("w", "l")                 # what a cell may set on a transistor
    osdi: tuple = ()           # compiled models that every sg13g2 deck loads
    libraries: tuple = ()      # (model library, section) of an sg13g2 deck
    reference_width: float = 1.0                   # um, the size of each flavour in the report
    alpha_devices: tuple = ()  # the devices fitted to the alpha-power law, all where empty

    def alpha_fitted(self, device):
        return not self.alpha_devices or device in self.alpha_devices

    @property
    def family(self):
        if self.kit not in FAMILIES:
            raise ConfigError(f"kit {self.kit} is not one of {', '.join(sorted(FAMILIES))}")
        return FAMILIES[self.kit]

    @property
    def combined(self):
        return combined_models(self.kit)

    def bias(self, device=None):
        """The sweep supply and stepped levels of a device."""
        return self.biases.get(device) or Bias(self.vdd, self.vds_levels, self.vgs_levels)

    def grid(self, swept, device=None):
        """Bias points of the Vgs or Vds sweep, from 0 to the device's sweep supply."""
        step = self.vgs_step if swept == "vgs" else self.vds_step
        vdd = self.bias(device).vdd
        points = round(vdd / step) + 1
        if abs((points - 1) * step - vdd) > 1e-9:
            raise ConfigError(f"a {swept} step of {step} V does not divide {vdd} V")
        return np.linspace(0.0, vdd, points)

    def size_text(self, value):
        """A width or length in um as an instance line writes it."""
        return f"{value:g}{self.length_unit}"


def combined_models(kit):
    return f"$PDK_ROOT/{kit}/libs.tech/combined"


def kit_flavours(kit):
    """{transistor subcircuit: nmos or pmos} of the kit: the 1.8 V subcircuits of sky130's
    combined models that hold binned models, sg13g2's PSP subcircuits of its lv and hv
    devices."""
    if kit not in FAMILIES:
        raise ConfigError(f"kit {kit} is not one of {', '.join(sorted(FAMILIES))}")
    if FAMILIES[kit] == "ihp":
        found = {}
        for name in IHP_MODEL_FILES:
            path = os.path.join(expand(f"$PDK_ROOT/{kit}/libs.tech/ngspice/models"), name)
            if not os.path.isfile(path):
                raise ConfigError(f"kit {kit} has no transistor models: {path} does not exist")
            found.update(psp_flavours(path))
        return found
    path = os.path.join(expand(combined_models(kit)), "continuous/models_fet.spice")
    if not os.path.isfile(path):
        raise ConfigError(f"kit {kit} has no combined models: {path} does not exist")
    return dict(model_flavours(path))


@functools.lru_cache(maxsize=4)
def model_flavours(path):
    flavours = {}
    subckt = None
    with open(path, errors="replace") as handle:
        for line in handle:
            match = SUBCKT_LINE.match(line)
            if match:
                subckt = match.group(2) if match.group(1).lower() == "subckt" else None
                continue
            match = BINNED_MODEL_LINE.match(line)
            if match and subckt and "_01v8" in subckt:
                flavours[subckt] = match.group(1).lower()
    if not flavours:
        raise ConfigError(f"{path} holds no binned 1.8 V transistor")
    return flavours


@functools.lru_cache(maxsize=4)
def psp_flavours(path):
    """{subcircuit: polarity} of the sg13_ subcircuits of a model file: the PSP model that each
    instances, and that model's type in the parameter file beside it (sg13g2_moslv_parm.lib for
    sg13g2_moslv_mod.lib)."""
    parameters = Path(path).with_name(Path(path).name.replace("_mod.lib", "_parm.lib"))
    if not parameters.is_file():
        raise ConfigError(f"{path}: the parameter file {parameters} beside it does not exist")
    types = {}
    for line in parameters.read_text(errors="replace").splitlines():
        match = PSP_MODEL_LINE.match(line.strip())
        if match:
            types[line.split()[1].lower()] = "nmos" if match.group(1).lstrip("+") == "1" else "pmos"
    flavours = {}
    subckt = None
    with open(path, errors="replace") as handle:
        for line in handle:
            match = SUBCKT_LINE.match(line)
            if match:
                subckt = match.group(2) if match.group(1).lower() == "subckt" else None
                continue
            words = line.split()
            if (subckt and subckt.startswith("sg13_") and subckt not in flavours and len(words) > 5
                    and words[0][0] in "Nn" and words[5].lower() in types):
                flavours[subckt] = types[words[5].lower()]
    if not flavours:
        raise ConfigError(f"{path} holds no sg13_ transistor with a PSP model")
    return flavours


def load_devices(path=None):
    path = path or kit_file("devices.toml")
    data = entries(read_toml(path), path, "the file",
                   ["kit", "vdd", "rated_vdd", "temperatures", "idvg", "idvd", "sizes"],
                   ["fits", "bias", "length_unit", "parameters", "models", "reference_width",
                    "alpha_devices"])
    entries(data["idvg"], path, "[idvg]", ["step", "vds"])
    entries(data["idvd"], path, "[idvd]", ["step", "vgs"])
    try:
        return make_devices(data, path)
    except (TypeError, ValueError) as error:
        if isinstance(error, ConfigError):
            raise
        raise ConfigError(f"{path}: {error}") from None


def current_devices():
    """The devices of the kit of this run, read again only when devices.toml changes."""
    path = kit_file("devices.toml")
    try:
        stamp = path.stat()
    except OSError:
        return load_devices(path)
    return cached_devices(str(path), stamp.st_mtime_ns, stamp.st_size)


@functools.lru_cache(maxsize=4)
def cached_devices(path, mtime, size):
    return load_devices(Path(path))


def make_devices(data, path):
    devices = Devices(
        kit=text(data["kit"], path, "kit"), vdd=number(data["vdd"], path, "vdd"),
        rated_vdd=number(data["rated_vdd"], path, "rated_vdd"),
        temperatures=numbers(data["temperatures"], path, "temperatures"),
        vgs_step=number(data["idvg"]["step"], path, "[idvg] step"),
        vds_levels=numbers(data["idvg"]["vds"], path, "[idvg] vds"),
        vds_step=number(data["idvd"]["step"], path, "[idvd] step"),
        vgs_levels=numbers(data["idvd"]["vgs"], path, "[idvd] vgs"),
        sizes={name: device_sizes(sizes, path, f"[sizes] {name}")
               for name, sizes in tables(data["sizes"], path, "[sizes]").items()},
        polarity={},
        length_unit=text(data.get("length_unit", ""), path, "length_unit"),
        parameters=tuple(text(name, path, "parameters")
                         for name in data.get("parameters", ["w", "l"])),
        reference_width=number(data.get("reference_width", 1.0), path, "reference_width"),
        alpha_devices=tuple(text(name, path, "alpha_devices")
                            for name in data.get("alpha_devices", [])))
    unknown = [name for name in devices.alpha_devices if name not in devices.sizes]
    if unknown:
        raise ConfigError(f"{path}: alpha_devices names {', '.join(unknown)}, which [sizes] does "
                          "not sweep")
    if devices.kit not in FAMILIES:
        raise ConfigError(f"{path}: kit {devices.kit} is not one of {', '.join(sorted(FAMILIES))}")
    if devices.parameters[:2] != ("w", "l"):
        raise ConfigError(f"{path}: parameters must start with w and l")

    for name, row in data.get("bias", {}).items():
        place = f"[bias.{name}]"
        entries(row, path, place, ["vdd", "vds", "vgs"])
        if name not in devices.sizes:
            raise ConfigError(f"{path}: {place} names a device that [sizes] does not sweep")
        devices.biases[name] = Bias(number(row["vdd"], path, f"{place} vdd"),
                                    numbers(row["vds"], path, f"{place} vds"),
                                    numbers(row["vgs"], path, f"{place} vgs"))
    if devices.family == "ihp":
        models = entries(data.get("models"), path, "[models]", ["osdi", "lib"])
        devices.osdi = tuple(text(item, path, "[models] osdi") for item in models["osdi"])
        libraries = models["lib"]
        if (not isinstance(libraries, list) or not libraries
                or not all(isinstance(pair, list) and len(pair) == 2 for pair in libraries)):
            raise ConfigError(f"{path}: [models] lib must list [file, section] pairs")
        devices.libraries = tuple((text(file, path, "[models] lib"),
                                   text(section, path, "[models] lib")) for file, section in libraries)
        if not devices.osdi:
            raise ConfigError(f"{path}: [models] osdi names no compiled model")
    elif "models" in data:
        raise ConfigError(f"{path}: [models] is for a kit of compiled models, not {devices.kit}")

    flavours = check_flavours(devices.kit, devices.sizes, path)
    devices.polarity = {name: flavours[name] for name in devices.sizes}
    return devices


def device_sizes(sizes, path, place):
    """[[W, L], ...] of one device, each a pair of numbers."""
    if not isinstance(sizes, list) or not sizes:
        raise ConfigError(f"{path}: {place} must be a list of [W, L] pairs")
    found = []
    for size in sizes:
        if not isinstance(size, list) or len(size) != 2:
            raise ConfigError(f"{path}: {place} holds {size!r}, which is not a [W, L] pair")
        found.append(tuple(numbers(size, path, place)))
    return found


def check_flavours(kit, names, source):
    flavours = kit_flavours(kit)
    unknown = [name for name in names if name not in flavours]
    if unknown:
        what, models = (("1.8 V flavour", "combined models") if FAMILIES[kit] == "sky130"
                        else ("transistor", "models"))
        raise ConfigError(f"{source}: {', '.join(unknown)} is not a {what} of {kit}; its "
                          f"{models} hold {', '.join(sorted(flavours))}")
    return flavours


# FITS

@dataclass
class FitSettings:
    temperature: float          # C, of the alpha-power fits and the intercept of Vt(T)
    margin: float               # V, alpha-power range starts this far above the Vt
    max_evaluations: int
    line_rms_mv: float
    line_worst_mv: float
    alpha_rms_percent: float
    alpha_worst_percent: float


def load_fits(path=None):
    path = path or kit_file("devices.toml")
    data = read_toml(path)
    fits = data.get("fits", {})
    keys = {key.lower(): key for key in fits}
    names = [field.name for field in fields(FitSettings)]
    missing = [name for name in names if name not in keys]
    if missing:
        raise ConfigError(f"{path}: [fits] lacks {', '.join(missing)}")
    unknown = [key for key in fits if key.lower() not in names]
    if unknown:
        raise ConfigError(f"{path}: [fits] has unknown key {', '.join(unknown)}")
    values = {}
    for field in fields(FitSettings):
        key = keys[field.name]
        check = whole if field.type is int else number
        values[field.name] = field.type(check(fits[key], path, f"[fits] {key}"))
    settings = FitSettings(**values)
    temperatures = numbers(data["temperatures"], path, "temperatures")
    if float(settings.temperature) not in temperatures:
        raise ConfigError(f"{path}: the fit temperature {settings.temperature} C was not swept")
    return settings


# CELLS

@dataclass
class Cell:
    name: str
    counterpart: str
    inputs: list
    output: str
    function: str
    loads_pf: list
    netlist: Path
    compared: bool = True           # its hd counterpart is in the kit comparison
    three_state: str = ""           # the input that sets the output to high impedance when high

    def evaluate(self, levels):
        return evaluate(self.function, levels)

    def ports(self):
        """Port order of the subcircuit, read from its .subckt line."""
        return self.subckt_line()[1]

    def subckt_line(self):
        """The line number of the cell file's first .subckt line and the ports it lists."""
        for number, line in enumerate(self.netlist.read_text().splitlines(), 1):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                if len(words) < 2 or words[1] != self.name:
                    raise ConfigError(f"{self.netlist}:{number}: the .subckt line defines "
                                      f"{' '.join(words[1:2]) or 'no name'}, not {self.name}")
                return number, words[2:]
        raise ConfigError(f"{self.netlist} has no .subckt line")


@dataclass
class Axes:
    slews_ns: list
    slew_points: int = 0
    load_points: int = 0

    def slews(self):
        if len(self.slews_ns) > 2:
            return [float(slew) for slew in self.slews_ns]
        return geometric(self.slews_ns[0], self.slews_ns[-1], self.slew_points)


def geometric(first, last, count):
    if count < 2 or first <= 0 or last <= first:
        raise ConfigError(f"cannot space {count} points from {first} to {last}")
    return [float(value) for value in np.geomspace(first, last, count)]


CELL_KEYS = ["counterpart", "inputs", "output", "function", "loads_pf"]
# each power pin's level as a share of VDD, in the order the decks write their sources; a
# kit names its own in power_pins of its cells.toml
SKY130_POWER = (("VGND", 0), ("VNB", 0), ("VPB", 1), ("VPWR", 1))


def power_pins(data=None):
    """(pin, share of VDD) of the kit's cells: sky130's four, or power_pins of cells.toml."""
    data = data if data is not None else current_cells_data()
    found = data.get("power_pins")
    if found is None:
        return SKY130_POWER
    path = kit_file("cells.toml")
    if (not isinstance(found, list) or not found
            or not all(isinstance(pair, list) and len(pair) == 2 and isinstance(pair[0], str)
                       and pair[1] in (0, 1) and not isinstance(pair[1], bool) for pair in found)):
        raise ConfigError(f"{path}: power_pins must list [pin, 0 or 1] pairs")
    names = [pin for pin, _ in found]
    if len(set(names)) != len(names) or {level for _, level in found} != {0, 1}:
        raise ConfigError(f"{path}: power_pins must name each pin once, with at least one "
                          "ground pin (0) and one supply pin (1)")
    return tuple((pin, level) for pin, level in found)


def supply_lines(vdd_text, pins=None):
    """The deck's source of each power pin: ground or the supply."""
    pins = pins if pins is not None else power_pins()
    return "\n".join(f"v{pin.lower()} {pin.lower()} 0 {vdd_text if level else '0'}"
                     for pin, level in pins)


def library_name(corner_name, data=None):
    """The Liberty library of a corner: library_name of cells.toml (serviceage for sky130,
    serviceage_sg13g2 for sg13g2), two underscores and the corner."""
    data = data if data is not None else current_cells_data()
    name = data.get("library_name", "serviceage")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise ConfigError(f"{kit_file('cells.toml')}: library_name must be a name of letters, "
                          f"digits and underscores, not {name!r}")
    return f"{name}__{corner_name}"


DISABLE_HOLD_SHARE = 0.02      # sky130's, where cells.toml names none


def disable_hold_share(data=None):
    """The share of VDD off its enabled rail at which a disable holds Z: disable_hold_share
    of the kit's cells.toml, 2 percent where it names none."""
    data = data if data is not None else current_cells_data()
    share = data.get("disable_hold_share", DISABLE_HOLD_SHARE)
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < 0.5:
        raise ConfigError(f"{kit_file('cells.toml')}: disable_hold_share must be a number "
                          f"above 0 and below 0.5, not {share!r}")
    return float(share)


def samples_folder():
    """Where the committed Liberty samples of the kit are: samples/ for sky130,
    samples/KIT for another kit."""
    return "samples" if KIT == DEFAULT_KIT else f"samples/{KIT}"


def current_cells_data():
    """The kit's cells.toml as read, again only when it changes."""
    path = kit_file("cells.toml")
    stamp = path.stat()
    return cached_cells_data(str(path), stamp.st_mtime_ns, stamp.st_size)


@functools.lru_cache(maxsize=4)
def cached_cells_data(path, mtime, size):
    return read_toml(Path(path))


def load_cells(path=None, cell_dir=None):
    path = path or kit_file("cells.toml")
    cell_dir = cell_dir or kit_cells()
    if not Path(cell_dir).is_dir():
        raise ConfigError(f"kit {KIT} has no folder {cell_dir} of cell netlists")
    data = entries(read_toml(path), path, "the file",
                   ["kit_header", "reference_corner", "max_transients_per_deck", "kit_lef",
                    "axes", "cell"], ["samples", "aged_sample", "power_pins", "library_name",
                    "disable_hold_share"])
    if whole(data["max_transients_per_deck"], path, "max_transients_per_deck") < 1:
        raise ConfigError(f"{path}: max_transients_per_deck must be a positive whole number")
    axes = {}
    for name, row in tables(data["axes"], path, "[axes]").items():
        entries(row, path, f"[axes.{name}]", ["slews_ns"], ["slew_points", "load_points"])
        slews = numbers(row["slews_ns"], path, f"[axes.{name}] slews_ns", ascending=True)
        counts = [whole(row.get(key, 0), path, f"[axes.{name}] {key}")
                  for key in ("slew_points", "load_points")]
        axes[name] = Axes(slews, *counts)
    cells = {}
    for name, row in tables(data["cell"], path, "[cell]").items():
        place = f"[cell.{name}]"
        entries(row, path, place, CELL_KEYS, ["compared", "three_state"])
        inputs = row["inputs"]
        if not isinstance(inputs, list) or not inputs or not all(isinstance(pin, str) for pin in inputs):
            raise ConfigError(f"{path}: {place} inputs must be a list of pin names")
        for key in ("counterpart", "output", "function"):
            if not isinstance(row[key], str) or not row[key]:
                raise ConfigError(f"{path}: {place} {key} must be a string")
        loads = numbers(row["loads_pf"], path, f"{place} loads_pf", ascending=True)
        cells[name] = Cell(name=name, counterpart=row["counterpart"], inputs=inputs,
                           output=row["output"], function=row["function"], loads_pf=loads,
                           netlist=Path(cell_dir) / f"{name}.spice",
                           compared=flag(row.get("compared", True), path, f"{place} compared"),
                           three_state=row.get("three_state", ""))
        if cells[name].three_state and cells[name].three_state not in inputs:
            raise ConfigError(f"{path}: {place} three_state {cells[name].three_state!r} is not "
                              "one of its inputs")
        try:
            evaluate(row["function"], {pin: 0 for pin in inputs})
        except (ConfigError, SyntaxError, NameError) as error:
            raise ConfigError(f"{path}: {place} function {row['function']!r} cannot be read "
                              f"over its inputs: {error}") from None
    return data, cells, axes


def flag(value, path, place):
    if not isinstance(value, bool):
        raise ConfigError(f"{path}: {place} must be true or false, not {value!r}")
    return value


# BOOLEAN FUNCTIONS

def evaluate(function, levels):
    """Value of a Liberty function string (! & | and parentheses) for pin levels 0/1."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    text = text.replace("*", " and ").replace("+", " or ")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text)) - {"not", "and", "or"}
    missing = names - set(levels)
    if missing:
        raise ConfigError(f"function {function} uses pins {sorted(missing)} with no level")
    return int(bool(eval(text, {"__builtins__": {}}, {name: bool(levels[name]) for name in names})))


def side_states(cell, pin):
    """Every level of the other inputs under which `pin` moves the output, with its sense.

    The enable pin of a three-state cell is held at its enabling level, 0, and has no side
    states of its own: its arcs are planned apart.
    """
    if pin == cell.three_state:
        raise ConfigError(f"{cell.name}: {pin} sets the output to high impedance; its arcs are "
                          "three-state arcs")
    enable = {cell.three_state: 0} if cell.three_state else {}
    others = [name for name in cell.inputs if name != pin and name not in enable]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = {**dict(zip(others, values)), **enable}
        low = cell.evaluate({**levels, pin: 0})
        high = cell.evaluate({**levels, pin: 1})
        if low != high:
            sense = "positive_unate" if high > low else "negative_unate"
            states.append((levels, sense))
    if not states:
        raise ConfigError(f"{cell.name}: pin {pin} never moves the output")
    return states
