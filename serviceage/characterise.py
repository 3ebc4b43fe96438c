import itertools
import json
from pathlib import Path

import numpy as np

from serviceage.config import corner_axes, geometric, side_states
from serviceage.files import write_if_changed
from serviceage.netlist import current_netlist
from serviceage.spice.decks import ENABLE_START, arc_deck
from serviceage.spice.runner import SimulationError, run_decks

OPPOSITE = {"rise": "fall", "fall": "rise"}
OPEN_LOAD_PF = 1e-9            # the load left on Z while its own capacitance is measured
SMALLEST_STAGE_CURRENT = 1e-7  # A; Z held a few percent off its rail draws microamperes
LEVEL_SHARE = 0.02             # Z stands this close to its rail, or to the other one, with a pull on


def plan_series(cell, slews, loads):
    """Every (input, side state, input edge) of a cell, each swept over the whole grid."""
    series_list = []
    charge_point = (len(slews) // 2, 0)
    for pin in cell.inputs:
        if pin == cell.three_state:
            series_list += three_state_series(cell, pin, slews, loads)
            continue
        for state_index, (side, sense) in enumerate(side_states(cell, pin)):
            for edge in ("rise", "fall"):
                out_edge = edge if sense == "positive_unate" else OPPOSITE[edge]
                state = state_name(side)
                series_list.append({
                    "pin": pin, "output": cell.output, "side": side, "sense": sense,
                    "edge": edge, "out_edge": out_edge, "slews_ns": slews, "loads_pf": loads,
                    "state": state,
                    "label": f"{pin} {edge} to {cell.output} {out_edge}, {state}",
                    "charge_point": charge_point if state_index == 0 else None,
                })
    return series_list


def state_name(side):
    return " ".join(f"{name}={level}" for name, level in side.items()) or "no side"


def three_state_series(cell, pin, slews, loads):
    """Enable and disable arcs of a three-state pin, its own charge and the disabled output's.

    A falling pin enables the output towards the level that the other inputs give it, and a
    rising one disables it. With Z held by an ideal source the disable time does not depend on
    the load, so it is run at the first load only and written across the row.
    """
    others = [name for name in cell.inputs if name != pin]
    middle = [slews[len(slews) // 2]]
    found = []
    for values in itertools.product((1, 0), repeat=len(others)):
        side = dict(zip(others, values))
        level = cell.evaluate({**side, pin: 0})
        state = state_name(side)
        enabled_edge = "rise" if level else "fall"
        # Liberty names a disable from 1 cell_fall and one from 0 cell_rise
        disabled_edge = "fall" if level else "rise"
        found += [
            {"pin": pin, "output": cell.output, "side": side, "sense": "negative_unate",
             "kind": "enable", "ramp_start": ENABLE_START, "edge": "fall",
             "out_edge": enabled_edge, "slews_ns": slews,
             "loads_pf": loads, "state": state, "charge_point": None,
             "label": f"{pin} fall enables {cell.output} {enabled_edge}, {state}"},
            {"pin": pin, "output": cell.output, "side": side, "sense": "positive_unate",
             "kind": "disable", "edge": "rise", "out_edge": disabled_edge, "slews_ns": slews,
             "loads_pf": loads[:1], "state": state, "charge_point": None,
             "label": f"{pin} rise disables {cell.output} from {level}, {state}"},
        ]
    side = dict(zip(others, (0,) * len(others)))
    held = cell.evaluate({**side, pin: 0})
    for edge in ("rise", "fall"):
        found.append({"pin": pin, "output": cell.output, "side": side, "kind": "charge",
                      "held": held, "edge": edge, "out_edge": edge, "slews_ns": middle,
                      "loads_pf": loads[:1], "state": state_name(side), "charge_point": (0, 0),
                      "label": f"{pin} {edge} with {cell.output} held at {held}, "
                               f"{state_name(side)}"})
    for values in itertools.product((0, 1), repeat=len(others)):
        side = {**dict(zip(others, values)), pin: 1}
        for edge in ("rise", "fall"):
            found.append({"pin": cell.output, "output": cell.output, "side": side,
                          "kind": "output_cap", "drive": "vzpull", "edge": edge,
                          "out_edge": edge, "slews_ns": middle, "loads_pf": [OPEN_LOAD_PF],
                          "state": state_name(side), "charge_point": (0, 0),
                          "label": f"{cell.output} driven {edge}, {state_name(side)}"})
    return found


def grid(cell, axes):
    """A cell's axes: two loads span a geometric axis, more are the axis itself."""
    slews = axes.slews()
    if len(cell.loads_pf) > 2:
        return slews, [float(load) for load in cell.loads_pf]
    loads = geometric(cell.loads_pf[0], cell.loads_pf[-1], axes.load_points)
    return slews, loads


def series_values(series, index, values):
    rows, cols = len(series["slews_ns"]), len(series["loads_pf"])
    delay = np.empty((rows, cols))
    slew = np.empty((rows, cols))
    for i in range(rows):
        for j in range(cols):
            delay[i, j] = values[f"m{index}_{i}_{j}_d"] * 1e9
            slew[i, j] = values[f"m{index}_{i}_{j}_s"] * 1e9
    if not (np.all(slew > 0) and np.all(np.isfinite(delay))):
        raise SimulationError(f"{series['label']}: a transition is not positive or a delay is not finite")
    return delay, slew


TIMING_TYPES = {"combinational": "combinational", "enable": "three_state_enable",
                "disable": "three_state_disable"}


def assemble(cell, corner, series_list, values, header, with_charge=True):
    """Tables of a cell from one deck's measures; each table holds the greatest over states."""
    timed = [series for series in series_list if series.get("kind", "combinational")
             in TIMING_TYPES]
    slews, loads = timed[0]["slews_ns"], max((series["loads_pf"] for series in timed), key=len)
    arcs = {}
    charges = {}
    for index, series in enumerate(series_list):
        kind = series.get("kind", "combinational")
        if series["charge_point"] is not None:
            i, j = series["charge_point"]
            charge = values[f"m{index}_{i}_{j}_q"]
            # i(v) of a source is negative while it charges the pin, so a rising input draws -q
            drawn = -charge if series["edge"] == "rise" else charge
            if drawn <= 0:
                raise SimulationError(f"{cell.name} at {corner.name}: pin {series['pin']} "
                                      f"drew {drawn:.3g} C on a {series['edge']} edge")
            charges.setdefault((series["pin"], series["edge"]), {})[series["state"]] = \
                drawn / corner.vdd * 1e12
        if kind not in TIMING_TYPES:
            continue

        delay, slew = series_values(series, index, values)
        # Liberty's transition is the measured threshold-to-threshold time over the derate
        slew = slew / header.derate
        if kind == "enable":
            start_level(cell, corner, series, index, values)
        if kind == "disable":
            stage_current(cell, corner, series, index, values)
            delay = np.repeat(delay, len(loads), axis=1)
            slew = np.repeat(slew, len(loads), axis=1)
        key = (series["pin"], series["sense"], TIMING_TYPES[kind])
        arc = arcs.setdefault(key, {"related_pin": series["pin"], "output": cell.output,
                                    "timing_sense": series["sense"],
                                    "timing_type": TIMING_TYPES[kind], "states": {}})
        edge = series["out_edge"]
        arc["states"].setdefault(series["state"], {})[edge] = {
            "side": series["side"], "delay": delay.tolist(), "transition": slew.tolist()}

    # Each table holds the greatest value over the side states at each point. Two states can
    # have the same delay within a picosecond and transitions 13 ps apart (sa_mux2_1, A1 to X
    # rising), so the transition of the slowest state alone would jump where they trade places.
    for arc in arcs.values():
        names = list(arc["states"])
        for edge in ("rise", "fall"):
            states = [state[edge] for state in arc["states"].values() if edge in state]
            if not states:
                raise SimulationError(f"{cell.name} at {corner.name}: the {arc['timing_type']} "
                                      f"arc from {arc['related_pin']} has no {edge} series")
            delays = np.array([state["delay"] for state in states])
            transitions = np.array([state["transition"] for state in states])
            slowest = np.argmax(delays, axis=0)
            widest = np.argmax(transitions, axis=0)
            # A disabled output has no edge of its own. Its transition tables, which OpenSTA
            # requires, hold the 90 to 10 percent fall time of the output stage's current.
            arc[f"cell_{edge}"] = delays.max(axis=0).tolist()
            arc[f"{edge}_transition"] = transitions.max(axis=0).tolist()
            arc[f"slowest_{edge}"] = [[names[k] for k in row] for row in slowest]
            arc[f"widest_{edge}"] = [[names[k] for k in row] for row in widest]

    pins = {}
    pin_names = cell.inputs + ([cell.output] if cell.three_state else [])
    for pin in pin_names if with_charge else []:
        # the greatest charge over the states measured, which for a disabled output are the
        # levels of the other inputs
        rise = max(charges[(pin, "rise")].values())
        fall = max(charges[(pin, "fall")].values())
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                     "capacitance": (rise + fall) / 2}
        if pin == cell.output:
            pins[pin]["states"] = {edge: charges[(pin, edge)] for edge in ("rise", "fall")}
    return {
        "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "slews_ns": slews, "loads_pf": loads, "pins": pins,
        "arcs": list(arcs.values()),
    }


def start_level(cell, corner, series, index, values):
    """Z of an enable point must start within LEVEL_SHARE of the other rail."""
    rail = 0.0 if series["out_edge"] == "rise" else corner.vdd
    for i, slew in enumerate(series["slews_ns"]):
        for j, load in enumerate(series["loads_pf"]):
            level = values[f"m{index}_{i}_{j}_z"]
            if abs(level - rail) > LEVEL_SHARE * corner.vdd:
                raise SimulationError(
                    f"{cell.name} at {corner.name}: {series['label']}, slew {slew:.4g} ns, "
                    f"load {load:.4g} pF: Z starts at {level:.4g} V, more than "
                    f"{LEVEL_SHARE * 100:g} percent of VDD from {rail:g} V")


def stage_current(cell, corner, series, index, values):
    """The output stage's current before a disable edge, which must be far above leakage."""
    for i, slew in enumerate(series["slews_ns"]):
        current = values[f"m{index}_{i}_0_i"]
        if not abs(current) >= SMALLEST_STAGE_CURRENT:
            raise SimulationError(
                f"{cell.name} at {corner.name}: {series['label']}, slew {slew:.4g} ns: the "
                f"output stage carries {current:.3g} A before the edge, below the "
                f"{SMALLEST_STAGE_CURRENT:g} A that a disable time needs")


def transients(series_list):
    return sum(len(series["slews_ns"]) * len(series["loads_pf"]) for series in series_list)


def check_point_limit(cell, corner, series_list, limit):
    """Each deck's size is bounded by a count of transients, not by a time-out."""
    count = transients(series_list)
    if count > limit:
        raise SimulationError(f"{cell.name} at {corner.name}: {count} transients, more than the "
                              f"{limit} a deck may carry")
    return count


def characterise(pairs, axes, header, netlist_dir, out_dir, build_dir="build", jobs=None,
                 limit=None):
    """Characterise each (cell, corner) pair; one deck each, run in parallel."""
    jobs_list = []
    for cell, corner in pairs:
        slews, loads = grid(cell, corner_axes(axes, corner))
        series_list = plan_series(cell, slews, loads)
        if limit is not None:
            check_point_limit(cell, corner, series_list, limit)
        netlist = current_netlist(cell, corner, netlist_dir)
        deck = arc_deck(cell, corner, series_list, header, netlist)
        jobs_list.append((cell, corner, series_list, deck))

    usage = []
    results = run_decks([item[3] for item in jobs_list], build_dir=build_dir, jobs=jobs,
                        usage=usage)
    written = []
    for (cell, corner, series_list, deck), values, run in zip(jobs_list, results, usage):
        tables = assemble(cell, corner, series_list, values, header)
        tables["transients"] = transients(series_list)
        tables["usage"] = run
        path = Path(out_dir) / corner.name / f"{cell.name}.json"
        written.append(write_if_changed(path, json.dumps(tables)))
    return written
