import itertools
import re
from pathlib import Path

from serviceage.config import ROOT, disable_hold_share, model_lines, spice_init, supply_lines
from serviceage.spice.runner import Deck

RAMP_START = 20e-12            # s, the input sits at its first level from the operating point
FIRST_GUESS = 0.2e-9           # s, delay and transition assumed before the first point of a series
WINDOW_MARGIN = 2.0            # times the expected delay plus three transitions
STEPS_PER_EDGE = 40            # maximum step is the expected output edge over this
SMALLEST_STEP = 0.5e-12        # s, floor of the maximum step
TRTOL = 0.15                   # the deck's truncation tolerance
LEAD_STEPS = 1000              # a run longer than this many maximum steps takes a lead-in
LEAD_TRTOL = 0.005             # truncation tolerance of a run with a lead-in
LEAD_SHARE = 0.1               # the lead-in ends once the output has moved this share of VDD
PULL_RELEASE = 10e-12          # s, the pull on Z of an enable point lets go this long before the ramp
DISABLE_SHARE = 0.1            # disabled once the output stage carries this share of its current
DISABLE_WINDOW = 1e-9          # s, a disable point runs at least this long past its ramp
EDGE = 10e-12                  # s, the enable pin's own disable edge before an enable point
HOLD_TIME = 1e-9               # s, the pull holds Z at the other rail this long before letting go
ENABLE_START = RAMP_START + 2 * EDGE + HOLD_TIME + PULL_RELEASE


def render(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise ValueError(f"{template}: placeholder {left.group(0)} left unfilled")
    return text


def pwl_level(level):
    return f"[ 0 {level:g} 1 {level:g} ]"


def pwl_ramp(start_level, end_level, start, full):
    return (f"[ 0 {start_level:g} {start:.6g} {start_level:g} "
            f"{start + full:.6g} {end_level:g} 1 {end_level:g} ]")


def series_lines(series, vdd, header, index, fixed_step=None, lead_steps=LEAD_STEPS,
                 whole_window=False, numbers=None):
    """Control lines of one series (pin, side state, input edge) over the whole grid.

    Each point's stop time and maximum step come from the neighbouring point already run:
    the previous load of the same slew, or for the first load the previous slew. The maximum
    step is a fraction of the expected output edge alone. The input ramp is piecewise linear,
    so ngspice's own step control needs no help there, and a fraction of a slow ramp would
    blur a fast output edge. The first point of a series has no neighbour and takes the
    smallest step, unless the series carries a guess of its first point's delay and transition
    in seconds, which then stands for the neighbour. A reference run passes fixed_step, which
    then sets the maximum step of every point.

    A delay and transition point ends once both are measured (timed_run). lead_steps=None
    and whole_window=True give the rule before that, where every run holds its whole window.
    numbers yields the debug number that ngspice gives each stop condition in turn.
    """
    numbers = numbers if numbers is not None else itertools.count(1)
    pin = series["pin"].lower()
    output = series["output"].lower()
    drive = series.get("drive", f"v{pin}")
    rising_in = series["edge"] == "rise"
    rising_out = series["out_edge"] == "rise"
    in_edge = "rise" if rising_in else "fall"
    out_edge = "rise" if rising_out else "fall"
    delay_in = header.delay_in * vdd
    delay_out = header.delay_out * vdd
    slew_first = (header.slew_low if rising_out else header.slew_high) * vdd
    slew_second = (header.slew_high if rising_out else header.slew_low) * vdd
    slew_span = header.slew_high - header.slew_low

    guess_delay, guess_transition = series.get("guess", (FIRST_GUESS, FIRST_GUESS))
    lines = [f"* {series['label']}",
             f"set c_d = {guess_delay:g}", f"set c_s = {guess_transition:g}"]
    measures = {}
    for i, slew in enumerate(series["slews_ns"]):
        full = slew * 1e-9 * header.derate / slew_span
        start = series.get("ramp_start", RAMP_START)
        t50 = start + full * (header.delay_in if rising_in else 1 - header.delay_in)
        levels = (0.0, vdd) if rising_in else (vdd, 0.0)
        for j, load in enumerate(series["loads_pf"]):
            if j == 0:
                previous, growth = "c", 1.0
            else:
                previous, growth = "r", load / series["loads_pf"][j - 1]
            name = f"m{index}_{i}_{j}"
            point = (f"{series['label']}, slew {slew:.4g} ns, load {load:.4g} pF "
                     f"(point {i},{j})")
            expected = f"{growth:.6g} * (abs(${previous}_d) + 3 * ${previous}_s)"
            lines += [
                f"alter @{drive}[pwl] = {ramp_after(series, levels, start, full)}",
                f"alter cload = {load * 1e-12:.6g}",
                f"let stop = {t50 + full / 2:.6g} + {WINDOW_MARGIN:g} * {expected}",
            ]
            if series.get("kind") == "disable":
                # The current can cross its tenth early, by coupling through the stage, or
                # fall before the ramp's midpoint, so the last crossing counts, and the window
                # runs at least DISABLE_WINDOW past the ramp whatever the neighbour gave.
                least = t50 + full / 2 + DISABLE_WINDOW
                lines.append(f"let stop = (stop + {least:.6g} + abs(stop - {least:.6g})) / 2")
            if fixed_step is None and i == 0 and j == 0 and "guess" not in series:
                lines.append(f"let tmax = {SMALLEST_STEP:g}")
            elif fixed_step is None:
                lines += [
                    f"let edge = {growth:.6g} * ${previous}_s / {STEPS_PER_EDGE}",
                    f"let tmax = (edge + {SMALLEST_STEP:g} + abs(edge - {SMALLEST_STEP:g})) / 2",
                ]
            else:
                lines.append(f"let tmax = {fixed_step:g}")

            kind = series.get("kind", "combinational")
            if (kind in ("combinational", "enable") and not whole_window
                    and series.get("charge_point") != (i, j)):
                # An enable point's run opens with the cell's own disable edge and the pull,
                # edges of 10 ps and 1 ps, where a lead-in's lifted step limit and tight
                # truncation control made ngspice's step collapse (sa_ebufn_2 of sg13g2), so
                # it runs without one
                lead = lead_steps if fixed_step is None and kind != "enable" else None
                lines += timed_run(series, vdd, header, start, t50, previous, growth, lead,
                                   numbers)
            else:
                lines.append("tran $&tmax $&stop 0 $&tmax")

            if kind == "enable":
                # where Z stood when the ramp began, after the pull let go
                lines.append(f"meas tran {name}_z find v({output}) at={start:g}")
                measures[f"{name}_z"] = point + ", Z before the edge"
            if kind in ("combinational", "enable"):
                lines += [
                    f"meas tran {name}_d trig v({pin}) val={delay_in:g} {in_edge}=1 "
                    f"targ v({output}) val={delay_out:g} {out_edge}=1",
                    f"meas tran {name}_s trig v({output}) val={slew_first:g} {out_edge}=1 "
                    f"targ v({output}) val={slew_second:g} {out_edge}=1",
                ]
            elif kind == "disable":
                # Z is held near its rail, so the time runs to the stage current's fall to a
                # tenth; the 90 to 10 percent time of that current only paces the next point
                lines += [
                    f"meas tran {name}_i find i(vzpull) at={RAMP_START / 2:g}",
                    f"let low = {DISABLE_SHARE:g} * {name}_i",
                    f"let high = {1 - DISABLE_SHARE:g} * {name}_i",
                    f"meas tran {name}_d trig v({pin}) val={delay_in:g} {in_edge}=1 "
                    "targ i(vzpull) val=$&low cross=LAST",
                    f"meas tran {name}_s trig i(vzpull) val=$&high cross=LAST "
                    "targ i(vzpull) val=$&low cross=LAST",
                ]
                measures[f"{name}_i"] = point + ", output stage current before the edge"
            if kind in ("combinational", "enable", "disable"):
                measures[f"{name}_d"] = point
                measures[f"{name}_s"] = point
            if series.get("charge_point") == (i, j):
                lines.append(f"meas tran {name}_q integ i({drive}) from=0 to=$&stop")
                measures[f"{name}_q"] = point + ", charge"
            if f"{name}_d" in measures:
                lines += [f"set r_d = $&{name}_d", f"set r_s = $&{name}_s"]
                if j == 0:
                    lines += [f"set c_d = $&{name}_d", f"set c_s = $&{name}_s"]
            lines.append("destroy all")
    return lines, measures


def timed_run(series, vdd, header, start, t50, previous, growth, lead_steps, numbers):
    """The transient of a delay and transition point, which ends once both are measured.

    The run stops at the first timepoint at which the input has passed its midpoint and the
    output its last slew threshold, so nothing measured is lost. A slow ramp can hold a fast
    output edge back by thousands of the edge's maximum steps. Where that count would pass
    lead_steps, the step limit is lifted to a fiftieth of the window until the output has
    moved LEAD_SHARE of VDD, and the truncation-error control, thirty times tighter at
    LEAD_TRTOL, follows the inner nodes alone.
    """
    pin = series["pin"].lower()
    output = series["output"].lower()
    rising_out = series["out_edge"] == "rise"
    past_in = "gt" if series["edge"] == "rise" else "lt"
    past_out = "gt" if rising_out else "lt"
    last = (header.slew_high if rising_out else header.slew_low) * vdd
    moved = (LEAD_SHARE if rising_out else 1 - LEAD_SHARE) * vdd

    # Z of an enable point sits at its final rail before its own disable edge, so its
    # conditions wait for the ramp. ngspice makes a breakpoint of a time in a stop condition,
    # so the time is the ramp's own corner. After the deck's first run ngspice warns that
    # the breakpoint lies in the past; it is set all the same when the next transient starts.
    after = f"when time gt {start:.6g} " if series.get("kind") == "enable" else ""
    measured = (f"when v({pin}) {past_in} {header.delay_in * vdd:g} "
                f"when v({output}) {past_out} {last:g}")
    # Stop conditions are deleted by number, because `delete all` drops the saves as well
    if lead_steps is None:
        done = next(numbers)
        return [f"stop {after}{measured}", "tran $&tmax $&stop 0 $&tmax", f"delete {done}"]

    # Every point pauses once its output has moved. Given no maximum step, a transient is
    # held to its step, tmax, which lies below a fiftieth of any window, or to a fiftieth of
    # its window while nostepsizelimit is set. resume reads that again but keeps the run's
    # options, so LEAD_TRTOL holds through the output edge too. A run that ends before its
    # output moves is run again by resume, and its measures fail.
    lead, done = next(numbers), next(numbers)
    return [
        f"if {t50:.6g} + {growth:.6g} * (abs(${previous}_d) + ${previous}_s) gt "
        f"{lead_steps} * tmax",
        f"option trtol={LEAD_TRTOL:g}",
        "set nostepsizelimit",
        "end",
        f"stop {after}when v({output}) {past_out} {moved:g}",
        "tran $&tmax $&stop",
        f"delete {lead}",
        "unset nostepsizelimit",
        f"stop {measured}",
        "resume",
        f"delete {done}",
        f"option trtol={TRTOL:g}",
    ]


def ramp_after(series, levels, start, full):
    """The input's ramp, after the enable pin's own disable edge where the series has one."""
    if series.get("kind") != "enable":
        return pwl_ramp(*levels, start, full)
    high = levels[0]
    return (f"[ 0 0 {RAMP_START:.6g} 0 {RAMP_START + EDGE:.6g} {high:g} {start:.6g} {high:g} "
            f"{start + full:.6g} 0 1 0 ]")


def pull_lines(series, vdd):
    """Level of the pull source and the switch's control for one series of a three-state cell."""
    kind = series.get("kind", "combinational")
    if kind == "enable":
        # Z is driven by the cell until its own disable edge, then pulled to the other rail
        # for HOLD_TIME and let go, so the stage's inner nodes carry that history
        level = 0.0 if series["out_edge"] == "rise" else vdd
        on = RAMP_START + 2 * EDGE
        off = on + HOLD_TIME
        control = f"[ 0 0 {on:.6g} 0 {on + 1e-12:.6g} 1 {off:.6g} 1 {off + 1e-12:.6g} 0 1 0 ]"
    elif kind == "disable":
        # cell_fall of a disable arc leaves 1 for Z, cell_rise leaves 0; Z is held the kit's
        # share of VDD off that rail
        share = disable_hold_share()
        level = (1 - share) * vdd if series["out_edge"] == "fall" else share * vdd
        control = pwl_level(1)
    elif kind == "charge":
        level = series["held"] * vdd
        control = pwl_level(1)
    elif kind == "output_cap":
        level = 0.0 if series["edge"] == "rise" else vdd
        control = pwl_level(1)
    else:
        level = 0.0
        control = pwl_level(0)
    return [f"alter @vzpull[pwl] = {pwl_level(level)}", f"alter @vzctl[pwl] = {control}"]


def arc_deck(cell, corner, series_list, header, netlist, fixed_step=None, lead_steps=LEAD_STEPS,
             whole_window=False):
    """One deck carrying every point of a cell at a corner."""
    vdd = corner.vdd
    sources = []
    for pin in cell.inputs:
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    saves = [f"v({pin.lower()})" for pin in cell.inputs]
    saves += [f"i(v{pin.lower()})" for pin in cell.inputs]
    saves.append(f"v({cell.output.lower()})")

    if cell.three_state:
        # A switch joins Z to a source: it holds Z at the other rail until just before an
        # enable edge, holds it near its rail through a disable edge, and drives it for the
        # capacitance of the disabled output
        output = cell.output.lower()
        sources += ["vzpull zpull 0 pwl(0 0 1 0)",
                    "vzctl zctl 0 pwl(0 0 1 0)",
                    f"szpull {output} zpull zctl 0 serviceage_pull",
                    ".model serviceage_pull sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
        saves.append("i(vzpull)")

    points = []
    measures = {}
    # ngspice numbers each saved vector and then each stop condition from 1
    numbers = itertools.count(len(saves) + 1)
    for index, series in enumerate(series_list):
        for pin, level in series["side"].items():
            points.append(f"alter @v{pin.lower()}[pwl] = {pwl_level(level * vdd)}")
        if cell.three_state:
            points += pull_lines(series, vdd)
        lines, found = series_lines(series, vdd, header, index, fixed_step, lead_steps,
                                    whole_window, numbers)
        points += lines
        measures.update(found)

    text = render(ROOT / "templates/arc.sp", {
        "CELL": cell.name,
        "CORNER": corner.name,
        "VDD": f"{vdd:g}",
        "SUPPLIES": supply_lines(f"{vdd:g}"),
        "TEMP": f"{corner.temp:g}",
        "MODELS": model_lines(),
        "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in cell.ports()),
        "SOURCES": "\n".join(sources),
        "OUTPUT": cell.output.lower(),
        "SAVES": " ".join(saves),
        "TRTOL": f"{TRTOL:g}",
        "POINTS": "\n".join(points),
    })
    return Deck(name=f"arc_{cell.name}_{corner.name}", text=text, init=spice_init(),
                measures=measures,
                label=f"{cell.name} at {corner.name}")
