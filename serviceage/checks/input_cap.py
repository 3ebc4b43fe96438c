import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from serviceage.checks.pending import MOVED_POINTS, PENDING, listed, verdicts
from serviceage.checks.slew_axis import read_library, text
from serviceage.characterise import OPEN_LOAD_PF
from serviceage.config import ROOT, model_lines, side_states
from serviceage.errors import ServiceageError
from serviceage.netlist import current_netlist
from serviceage.spice.decks import render
from serviceage.spice.runner import Deck, run_decks

BOUND_PCT = 2.0
STEP_V = 0.01                 # V between the input levels of the small-signal runs
FREQUENCY_HZ = 1e3            # low enough that the output follows the input at every load
EDGES = ("rise_capacitance", "fall_capacitance")


class InputCapError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    corner: str
    cell: str
    pin: str
    attribute: str
    written_pf: float
    swing_pf: float

    @property
    def error_pct(self):
        return (self.written_pf - self.swing_pf) / self.swing_pf * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= BOUND_PCT

    @property
    def item(self):
        return f"{self.cell}/{self.pin}/{self.attribute}/{self.corner}"

    def describe(self):
        return (f"{self.corner} {self.cell}/{self.pin} {self.attribute} {self.written_pf * 1000:.4f} fF, "
                f"small-signal over the swing {self.swing_pf * 1000:.4f} fF, "
                f"{self.error_pct:+.2f} % (bound {BOUND_PCT:g} %)")


# SECOND SIMULATION

def levels(vdd, step=STEP_V):
    count = round(vdd / step)
    if count < 2 or abs(count * step - vdd) > 1e-9:
        raise InputCapError(f"a step of {step} V does not divide {vdd} V")
    return [index * step for index in range(count + 1)]


def pin_conditions(cell, pin, level=0):
    """Side levels and the held output of the characteriser's charge of a pin.

    An input takes its first side state. The enable pin of a three-state cell takes the other
    inputs at 0 with Z held at the level they give it. A three-state output is driven with its
    enable pin high and the other inputs at `level`.
    """
    others = [name for name in cell.inputs if name != cell.three_state]
    if pin == cell.output:
        return {**{name: level for name in others}, cell.three_state: 1}, None
    if pin == cell.three_state:
        side = {name: 0 for name in others if name != pin}
        return side, cell.evaluate({**side, pin: 0})
    return side_states(cell, pin)[0][0], None


def cap_deck(cell, corner, pin, netlist, load_pf, step=STEP_V, level=0):
    """An AC run at each DC level of the pin, with the side state that the characteriser
    used for its charge."""
    side, held = pin_conditions(cell, pin, level)
    vdd = corner.vdd
    sources = [f"v{pin.lower()} {pin.lower()} 0 dc 0 ac 1"]
    sources += [f"v{name.lower()} {name.lower()} 0 {value * vdd:g}" for name, value in side.items()]
    if held is not None:
        sources.append(f"vzheld {cell.output.lower()} 0 {held * vdd:g}")
    points = []
    measures = {}
    for index, level in enumerate(levels(vdd, step)):
        name = f"c{index}"
        points += [f"alter v{pin.lower()} dc = {level:.6g}",
                   f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                   f"let {name} = -imag(i(v{pin.lower()})) / (2 * pi * {FREQUENCY_HZ:g})",
                   f"print {name}",
                   "destroy all"]
        measures[name] = f"{pin} at {level:.3f} V"
    deck_text = render(ROOT / "templates/input_cap.sp", {
        "CELL": cell.name, "PIN": pin, "CORNER": corner.name, "VDD": f"{vdd:g}",
        "TEMP": f"{corner.temp:g}", "MODELS": model_lines(),
        "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in cell.ports()),
        "SOURCES": "\n".join(sources), "OUTPUT": cell.output.lower(),
        "LOAD": f"{load_pf * 1e-12:.6g}", "POINTS": "\n".join(points),
    })
    suffix = f"_{level}" if pin == cell.output else ""
    return Deck(name=f"cap_{cell.name}_{pin}{suffix}_{corner.name}", text=deck_text,
                measures=measures, label=f"{cell.name} pin {pin} at {corner.name}")


def swing_capacitance(values, vdd, step=STEP_V):
    """Charge over the full swing from the small-signal capacitance at each level, over the
    swing, in pF. The trapezoidal rule on a uniform grid."""
    count = len(levels(vdd, step))
    try:
        caps = np.array([float(values[f"c{index}"]) for index in range(count)])
    except KeyError as error:
        raise InputCapError(f"the small-signal run gave no value {error}") from None
    if not np.all(np.isfinite(caps)) or np.any(caps <= 0):
        raise InputCapError("a small-signal capacitance is not a positive number")
    charge = step * (caps.sum() - (caps[0] + caps[-1]) / 2)
    return charge / vdd * 1e12


# WRITTEN FIGURES

def written_caps(path):
    """rise_capacitance and fall_capacitance of each input pin of each cell, in pF."""
    library = read_library(path)
    found = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        for pin in cell.get_groups("pin"):
            three_state = pin.get("three_state") is not None
            if text(pin.get("direction")) != "input" and not three_state:
                continue
            pin_name = text(pin.args[0])
            for attribute in EDGES:
                value = pin.get(attribute)
                where = f"{path}: {name}/{pin_name}"
                if value is None:
                    raise InputCapError(f"{where} has no {attribute}")
                try:
                    number = float(value)
                except (TypeError, ValueError):
                    raise InputCapError(f"{where} {attribute} is not a number ({value!r})") from None
                if not math.isfinite(number) or number <= 0:
                    raise InputCapError(f"{where} {attribute} must be positive, found {number}")
                found[(name, pin_name, attribute)] = number
    if not found:
        raise InputCapError(f"{path} has no input pin")
    return found


def compare(corner_name, written, swing):
    """Each written capacitance against the small-signal figure of its pin; worst first."""
    rows = []
    for (cell, pin), reference in sorted(swing.items()):
        for attribute in EDGES:
            key = (cell, pin, attribute)
            if key not in written:
                raise InputCapError(f"{cell}/{pin} has no written {attribute}")
            rows.append(Comparison(corner_name, cell, pin, attribute, written[key], reference))
    if not rows:
        raise InputCapError("no pin was compared")
    return sorted(rows, key=lambda row: (-abs(row.error_pct), row.cell, row.pin, row.attribute))


def run(cells, corner, library, netlist_dir, build_dir="build", jobs=None):
    decks = []
    pins = []
    for cell in cells:
        netlist = current_netlist(cell, corner, netlist_dir)
        for pin in cell.inputs:
            decks.append(cap_deck(cell, corner, pin, netlist, cell.loads_pf[0]))
            pins.append((cell.name, pin))
        if cell.three_state:
            # the disabled output's figure is the greater over the levels of the other inputs
            for level in (0, 1):
                decks.append(cap_deck(cell, corner, cell.output, netlist, OPEN_LOAD_PF,
                                      level=level))
                pins.append((cell.name, cell.output))
    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    swing = {}
    for key, values in zip(pins, results):
        swing[key] = max(swing.get(key, 0.0), swing_capacitance(values, corner.vdd))
    return compare(corner.name, written_caps(library), swing)


def report(rows, pending=PENDING):
    """Print every comparison; failures not held open by signoff/pending, and stale rows,
    are counted."""
    judged, stale = verdicts([(row.item, row.passed, row.error_pct) for row in rows],
                             "input-cap", pending)
    rows_listed = listed("input-cap", pending)
    for row in rows:
        verdict = judged[row.item]
        note = ""
        if verdict == "OPEN":
            note = f" [open: {rows_listed[row.item][1]}]"
        elif row.item in rows_listed:
            note = (f" [signoff/pending lists it at {rows_listed[row.item][0]:+.2f} %; "
                    f"it has moved past {MOVED_POINTS} points]")
        print(f"{verdict} input capacitance {row.describe()}{note}")
    for item in stale:
        print(f"FAIL input capacitance: signoff/pending holds check:input-cap:{item}, "
              "which did not fail")
    return sum(verdict == "FAIL" for verdict in judged.values()) + len(stale)
