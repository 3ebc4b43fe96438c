import json
from pathlib import Path

import numpy as np

from serviceage.config import corner_axes, geometric, side_states
from serviceage.files import write_if_changed
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import SimulationError, run_decks

OPPOSITE = {"rise": "fall", "fall": "rise"}


def plan_series(cell, slews, loads):
    """Every (input, side state, input edge) of a cell, each swept over the whole grid."""
    series_list = []
    charge_point = (len(slews) // 2, 0)
    for pin in cell.inputs:
        for state_index, (side, sense) in enumerate(side_states(cell, pin)):
            for edge in ("rise", "fall"):
                out_edge = edge if sense == "positive_unate" else OPPOSITE[edge]
                state = " ".join(f"{name}={level}" for name, level in side.items()) or "no side"
                series_list.append({
                    "pin": pin, "output": cell.output, "side": side, "sense": sense,
                    "edge": edge, "out_edge": out_edge, "slews_ns": slews, "loads_pf": loads,
                    "state": state,
                    "label": f"{pin} {edge} to {cell.output} {out_edge}, {state}",
                    "charge_point": charge_point if state_index == 0 else None,
                })
    return series_list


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


def assemble(cell, corner, series_list, values, header, with_charge=True):
    """Tables of a cell from one deck's measures; a table without `when` holds the slowest state."""
    slews, loads = series_list[0]["slews_ns"], series_list[0]["loads_pf"]
    arcs = {}
    charges = {}
    for index, series in enumerate(series_list):
        delay, slew = series_values(series, index, values)
        # Liberty's transition is the measured threshold-to-threshold time over the derate
        slew = slew / header.derate
        key = (series["pin"], series["sense"])
        arc = arcs.setdefault(key, {"related_pin": series["pin"], "output": cell.output,
                                    "timing_sense": series["sense"], "states": {}})
        edge = series["out_edge"]
        arc["states"].setdefault(series["state"], {})[edge] = {
            "side": series["side"], "delay": delay.tolist(), "transition": slew.tolist()}
        if series["charge_point"] is not None:
            i, j = series["charge_point"]
            charge = values[f"m{index}_{i}_{j}_q"]
            # i(v) of a source is negative while it charges the pin, so a rising input draws -q
            drawn = -charge if series["edge"] == "rise" else charge
            if drawn <= 0:
                raise SimulationError(f"{cell.name} at {corner.name}: pin {series['pin']} "
                                      f"drew {drawn:.3g} C on a {series['edge']} edge")
            charges[(series["pin"], series["edge"])] = drawn / corner.vdd * 1e12

    # Each table holds the greatest value over the side states at each point. Two states can
    # have the same delay within a picosecond and transitions 13 ps apart (sa_mux2_1, A1 to X
    # rising), so the transition of the slowest state alone would jump where they trade places.
    for arc in arcs.values():
        names = list(arc["states"])
        for edge in ("rise", "fall"):
            states = [state[edge] for state in arc["states"].values()]
            delays = np.array([state["delay"] for state in states])
            transitions = np.array([state["transition"] for state in states])
            slowest = np.argmax(delays, axis=0)
            widest = np.argmax(transitions, axis=0)
            arc[f"cell_{edge}"] = delays.max(axis=0).tolist()
            arc[f"{edge}_transition"] = transitions.max(axis=0).tolist()
            arc[f"slowest_{edge}"] = [[names[k] for k in row] for row in slowest]
            arc[f"widest_{edge}"] = [[names[k] for k in row] for row in widest]

    pins = {}
    for pin in cell.inputs if with_charge else []:
        rise, fall = charges[(pin, "rise")], charges[(pin, "fall")]
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                     "capacitance": (rise + fall) / 2}
    return {
        "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "slews_ns": slews, "loads_pf": loads, "pins": pins,
        "arcs": list(arcs.values()),
    }


def transients(series_list):
    return sum(len(series["slews_ns"]) * len(series["loads_pf"]) for series in series_list)


def check_point_limit(cell, corner, series_list, limit):
    """Each deck's size is bounded by a count of transients, not by a time-out."""
    count = transients(series_list)
    if count > limit:
        raise SimulationError(f"{cell.name} at {corner.name}: {count} transients, more than the "
                              f"{limit} a deck may carry")
    return count


def characterise(cells, corners, axes, header, netlist_dir, out_dir, build_dir="build", jobs=None,
                 limit=None):
    """Characterise every cell at every corner; one deck each, run in parallel."""
    jobs_list = []
    for corner in corners:
        for cell in cells:
            slews, loads = grid(cell, corner_axes(axes, corner))
            series_list = plan_series(cell, slews, loads)
            if limit is not None:
                check_point_limit(cell, corner, series_list, limit)
            netlist = Path(netlist_dir) / corner.name / f"{cell.name}.spice"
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
