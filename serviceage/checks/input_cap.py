import math
from dataclasses import dataclass
from pathlib import Path

from serviceage.checks.pending import MOVED_POINTS, PENDING, listed, verdicts
from serviceage.liberty.reader import read_library, text
from serviceage.characterise import OPEN_LOAD_PF
from serviceage.config import ROOT, model_lines, side_states, spice_init, supply_lines
from serviceage.errors import ServiceageError
from serviceage.netlist import current_netlist
from serviceage.spice.decks import render
from serviceage.spice.runner import Deck, run_decks

BOUND_PCT = 2.0
RAMP_START_S = 20e-12         # s, the pin sits at its first level from the operating point
RAMP_S = 1.25e-9              # s, 0 to 100 percent, the characteriser's middle slew at 1.8 V
# The charge counts up to 2 ns past the ramp, the time scale of an edge that timing sees. Every
# output has settled by then (sa_mux2_1's A0 falling at 1.2 V is 0.8 percent short at 1 ns),
# and a stacked node that goes on charging through subthreshold current (sa_a22oi_1 between
# the A1 and A2 nfets, for 100 us) is left out, as the characteriser's own window leaves it.
WINDOW_S = 2e-9
SETTLED_S = 1e-4              # s, every stacked node has settled (printed beside, not judged)
STEPS_PER_RAMP = 400          # the window's largest step is the ramp over this
SETTLED_STEPS = 2000          # the settled run's largest step is its length over this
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
    window_pf: float
    settled_pf: float

    @property
    def error_pct(self):
        return (self.written_pf - self.window_pf) / self.window_pf * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= BOUND_PCT

    @property
    def item(self):
        return f"{self.cell}/{self.pin}/{self.attribute}/{self.corner}"

    def describe(self):
        settled_pct = (self.written_pf - self.settled_pf) / self.settled_pf * 100
        return (f"{self.corner} {self.cell}/{self.pin} {self.attribute} {self.written_pf * 1000:.4f} fF, "
                f"charge {WINDOW_S * 1e9:g} ns past the ramp {self.window_pf * 1000:.4f} fF, "
                f"{self.error_pct:+.2f} % (bound {BOUND_PCT:g} %), "
                f"settled after {SETTLED_S * 1e6:g} us {self.settled_pf * 1000:.4f} fF, "
                f"{settled_pct:+.2f} %, not judged")


# SECOND SIMULATION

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


def ramp(first, last, end):
    return (f"[ 0 {first:g} {RAMP_START_S:.6g} {first:g} {RAMP_START_S + RAMP_S:.6g} {last:g} "
            f"{end:.6g} {last:g} ]")


def cap_deck(cell, corner, pin, netlist, load_pf, level=0):
    """A full swing of the pin each way under the characteriser's side state and load, with
    the charge drawn over the window and after settling."""
    side, held = pin_conditions(cell, pin, level)
    vdd = corner.vdd
    source = f"v{pin.lower()}"
    sources = [f"{source} {pin.lower()} 0 pwl(0 0 1 0)"]
    sources += [f"v{name.lower()} {name.lower()} 0 {value * vdd:g}" for name, value in side.items()]
    if held is not None:
        sources.append(f"vzheld {cell.output.lower()} 0 {held * vdd:g}")
    window = RAMP_START_S + RAMP_S + WINDOW_S
    step = RAMP_S / STEPS_PER_RAMP
    points = []
    measures = {}
    for edge, levels in (("rise", (0, vdd)), ("fall", (vdd, 0))):
        pwl = ramp(*levels, 2 * SETTLED_S)
        points += [f"alter @{source}[pwl] = {pwl}",
                   f"tran {step:.6g} {window:.6g} 0 {step:.6g}",
                   f"meas tran q_{edge} integ i({source}) from=0 to={window:.6g}",
                   "destroy all",
                   # the settled run's step starts at the window's and grows with the tail
                   f"alter @{source}[pwl] = {pwl}",
                   f"tran {step:.6g} {SETTLED_S:.6g} 0 {SETTLED_S / SETTLED_STEPS:.6g}",
                   f"meas tran q_{edge}_settled integ i({source}) from=0 to={SETTLED_S:.6g}",
                   f"meas tran i_{edge}_start find i({source}) at=0",
                   f"meas tran i_{edge}_end find i({source}) at={SETTLED_S:.6g}",
                   "destroy all"]
        for name, what in ((f"q_{edge}", f"charge to {window:.3g} s"),
                           (f"q_{edge}_settled", f"charge to {SETTLED_S:.3g} s"),
                           (f"i_{edge}_start", "current before the edge"),
                           (f"i_{edge}_end", f"current at {SETTLED_S:.3g} s")):
            measures[name] = f"{pin} {edge}, {what}"
    deck_text = render(ROOT / "templates/input_cap.sp", {
        "CELL": cell.name, "PIN": pin, "CORNER": corner.name, "VDD": f"{vdd:g}",
        "SUPPLIES": supply_lines(f"{vdd:g}"),
        "TEMP": f"{corner.temp:g}", "MODELS": model_lines(),
        "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in cell.ports()),
        "SOURCES": "\n".join(sources), "OUTPUT": cell.output.lower(),
        "LOAD": f"{load_pf * 1e-12:.6g}", "POINTS": "\n".join(points),
    })
    suffix = f"_{level}" if pin == cell.output else ""
    return Deck(name=f"cap_{cell.name}_{pin}{suffix}_{corner.name}", text=deck_text,
                init=spice_init(),
                measures=measures, label=f"{cell.name} pin {pin} at {corner.name}")


def drawn_capacitance(values, vdd):
    """(window, settled) capacitance of each edge in pF from the measures of one deck.

    The settled charge leaves out the DC current before and after the edge, because a disabled
    output leaks about 1 pA, which over 100 us would add a fifth to its 0.5 fF.
    """
    found = {}
    middle = RAMP_START_S + RAMP_S / 2
    for edge in ("rise", "fall"):
        names = [f"q_{edge}", f"q_{edge}_settled", f"i_{edge}_start", f"i_{edge}_end"]
        numbers = []
        for name in names:
            if name not in values:
                raise InputCapError(f"the charge run gave no value {name}")
            try:
                numbers.append(float(values[name]))
            except (TypeError, ValueError):
                raise InputCapError(f"{name} is not a number ({values[name]!r})") from None
            if not math.isfinite(numbers[-1]):
                raise InputCapError(f"{name} is not a finite number ({numbers[-1]})")
        window, settled, start, end = numbers
        settled -= start * middle + end * (SETTLED_S - middle)
        pair = []
        for name, charge in ((names[0], window), (names[1], settled)):
            # the source's current is negative while it charges the pin
            drawn = -charge if edge == "rise" else charge
            if drawn <= 0:
                raise InputCapError(f"{name}: the pin drew {drawn:.3g} C on a {edge} edge")
            pair.append(drawn / vdd * 1e12)
        found[f"{edge}_capacitance"] = tuple(pair)
    return found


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


def compare(corner_name, written, charged):
    """Each written capacitance against the (window, settled) charge of its own edge, keyed
    by (cell, pin, attribute); worst first."""
    rows = []
    for (cell, pin, attribute), (window, settled) in sorted(charged.items()):
        key = (cell, pin, attribute)
        if key not in written:
            raise InputCapError(f"{cell}/{pin} has no written {attribute}")
        rows.append(Comparison(corner_name, cell, pin, attribute, written[key], window, settled))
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
    charged = {}
    for (cell_name, pin), values in zip(pins, results):
        for attribute, figures in drawn_capacitance(values, corner.vdd).items():
            key = (cell_name, pin, attribute)
            charged[key] = max(charged.get(key, figures), figures)
    return compare(corner.name, written_caps(library), charged)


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
