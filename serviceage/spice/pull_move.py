import itertools
from pathlib import Path

from serviceage.config import ROOT, model_lines, spice_init, supply_lines
from serviceage.errors import ServiceageError
from serviceage.spice.decks import RAMP_START, pwl_level, pwl_ramp, render
from serviceage.spice.runner import Deck

PULL_SHARE = 0.01           # the pull is sized to hold the enabled level this far off its rail
MOVE_SHARE = 0.1            # the study times a move of Z this share of VDD
TRIAL_OHMS = 1e5            # the pull of the operating point that gives the stage's resistance
STEP = 1e-12                # s, maximum step of both runs
WINDOW_TAUS = 0.5           # both runs last this many pull time constants past the edge
EXTRA_FARADS = 10e-15       # allowance for Z's own capacitance in the window


class PullMoveError(ServiceageError, ValueError):
    pass


def disable_deck(cell, corner, netlist, header, start, slew_ns, load_pf):
    """Disable of Z from `start` against a pull to the other rail, then the same move of Z
    alone after an ideal switch-off at the edge's 50 percent point. The operating point of the
    first run gives the level check its enabled level."""
    vdd = corner.vdd
    enable = cell.three_state.lower()
    output = cell.output.lower()
    others = [pin for pin in cell.inputs if pin != cell.three_state]
    side = side_for(cell, start)
    rail = 0.0 if start else vdd
    full = slew_ns * 1e-9 * header.derate / (header.slew_high - header.slew_low)
    t50 = RAMP_START + full * header.delay_in
    target_sign = -1 if start else 1
    sources = [f"v{enable} {enable} 0 pwl(0 0 1 0)"]
    sources += [f"v{pin.lower()} {pin.lower()} 0 {side[pin] * vdd:g}" for pin in others]
    # values pass from one run to the next as control variables, because `destroy all`
    # drops the vectors of each run
    window = (f"{t50:.6g} + {WINDOW_TAUS:g} * $pull_ohms * "
              f"({load_pf * 1e-12:.6g} + {EXTRA_FARADS:g})")
    points = [
        "op",
        f"let level = v({output})",
        f"let ron = {TRIAL_OHMS:g} * abs({start * vdd:g} - level) / abs(level - {rail:g})",
        f"let pull = ron * {1 - PULL_SHARE:g} / {PULL_SHARE:g}",
        "print ron pull",
        "set pull_ohms = $&pull",
        "destroy all",
        "alter rpull = $pull_ohms",
        f"alter @v{enable}[pwl] = {pwl_ramp(0.0, vdd, RAMP_START, full)}",
        f"let stop = {window}",
        "set stop_s = $&stop",
        f"tran {STEP:g} $stop_s 0 {STEP:g}",
        f"meas tran before find v({output}) at={RAMP_START / 2:g}",
        f"let target = before + {target_sign * MOVE_SHARE * vdd:g}",
        f"meas tran move trig v({enable}) val={header.delay_in * vdd:g} rise=1 "
        f"targ v({output}) val=$&target cross=1",
        "set held = $&before",
        "set target_v = $&target",
        "destroy all",
        f"alter @v{enable}[pwl] = {pwl_level(vdd)}",
        "alter @vzset[pwl] = [ 0 $held 1 $held ]",
        f"alter @vzctl[pwl] = [ 0 1 {t50:.6g} 1 {t50 + 1e-12:.6g} 0 1 0 ]",
        f"tran {STEP:g} $stop_s 0 {STEP:g}",
        f"meas tran drift trig at={t50:.6g} targ v({output}) val=$target_v cross=1",
    ]
    measures = {"ron": "stage resistance", "pull": "pull", "before": "level before the edge",
                "move": "move of Z after the edge", "drift": "move of Z after an ideal switch-off"}
    deck_text = render(ROOT / "templates/three_state_disable.sp", {
        "CELL": cell.name, "CORNER": corner.name, "FROM": str(start), "MODELS": model_lines(),
        "TEMP": f"{corner.temp:g}", "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in cell.ports()), "VDD": f"{vdd:g}",
        "SUPPLIES": supply_lines(f"{vdd:g}"),
        "SOURCES": "\n".join(sources), "OUTPUT": output, "LOAD": f"{load_pf * 1e-12:.6g}",
        "TRIAL_OHMS": f"{TRIAL_OHMS:g}", "RAIL": f"{rail:g}",
        "SAVES": f"v({enable}) v({output})", "POINTS": "\n".join(points),
    })
    return Deck(name=f"disable_{cell.name}_{start}_{corner.name}", text=deck_text,
                init=spice_init(),
                measures=measures, label=f"{cell.name} disable from {start} at {corner.name}")


def side_for(cell, start):
    """Levels of the other inputs that enable Z to `start`."""
    others = [pin for pin in cell.inputs if pin != cell.three_state]
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if cell.evaluate({**side, cell.three_state: 0}) == start:
            return side
    raise PullMoveError(f"{cell.name}: no input levels enable {cell.output} to {start}")
