from dataclasses import replace
from pathlib import Path

import numpy as np

from serviceage.characterise import TIMING_TYPES, assemble, grid, plan_series
from serviceage.config import corner_axes
from serviceage.files import read_tables, write_if_changed
from serviceage.netlist import current_netlist
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import run_decks

TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
BOUND_PCT = 5.0        # the arcs check's bound between points
BOUND_PS = 2.0
# Where in each interval of the slew and load axes the study simulates: the middle of both, and
# a third and two thirds of the way along each, so that a table bending near one end of an
# interval shows where the middle alone would not (sa_inv_4's last load interval erred most
# near a third of it, at 1.2 V and 10 ns).
SHARES = [(1 / 2, 1 / 2), (1 / 3, 1 / 3), (1 / 3, 2 / 3), (2 / 3, 1 / 3), (2 / 3, 2 / 3)]


def bilinear(xs, ys, values, x, y):
    """OpenSTA's lookup inside a table: linear in each index between the bracketing points."""
    xs, ys, values = np.asarray(xs), np.asarray(ys), np.asarray(values)
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table")
    i = min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def midpoints(axis):
    return along(axis, 1 / 2)


def along(axis, share):
    """The point `share` of the way along each interval of an axis."""
    return [first + share * (second - first) for first, second in zip(axis[:-1], axis[1:])]


def misses(grid_tables, mid_tables, shares=(1 / 2, 1 / 2)):
    """Every point of every table that was simulated between the grid's points, `shares` of the
    way along each slew and load interval, against the bilinear value of the grid."""
    rows = []
    slews, loads = grid_tables["slews_ns"], grid_tables["loads_pf"]
    for grid_arc, mid_arc in zip(grid_tables["arcs"], mid_tables["arcs"], strict=True):
        grid_key, mid_key = arc_key(grid_arc), arc_key(mid_arc)
        if grid_key != mid_key:
            raise ValueError(f"the arcs of the grid and of the points differ: {grid_key} "
                             f"against {mid_key}")
        # a disable is run at one load and written across the row, so one column is judged
        disable = grid_arc.get("timing_type") == "three_state_disable"
        mid_loads = mid_tables["loads_pf"][:1] if disable else mid_tables["loads_pf"]
        for table in [table for table in TABLES if table in grid_arc]:
            values = np.array(grid_arc[table])
            for i, slew in enumerate(mid_tables["slews_ns"]):
                for j, load in enumerate(mid_loads):
                    simulated = mid_arc[table][i][j]
                    looked_up = bilinear(slews, loads, values, slew, load)
                    error_ps = (looked_up - simulated) * 1000
                    allowed_ps = max(BOUND_PS, abs(simulated) * 1000 * BOUND_PCT / 100)
                    rows.append({
                        "arc": f"{grid_arc['related_pin']}-{grid_arc['output']}",
                        "sense": grid_arc["timing_sense"],
                        "type": grid_arc.get("timing_type", "combinational"), "table": table,
                        "slew_share": round(shares[0], 4), "load_share": round(shares[1], 4),
                        "slew_ns": slew, "load_pf": load, "ngspice_ns": simulated,
                        "table_ns": looked_up, "error_ps": error_ps, "allowed_ps": allowed_ps,
                        "miss": abs(error_ps) > allowed_ps,
                    })
    return rows


def arc_key(arc):
    return (arc["related_pin"], arc["output"], arc["timing_sense"],
            arc.get("timing_type", "combinational"))


def worst(rows):
    """The point nearest to, or furthest past, its bound."""
    if not rows:
        raise ValueError("no point was compared")
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["allowed_ps"])


def timing_series(cell, slews, loads):
    """The characteriser's series of a cell's timing tables at these slews and loads; the
    charge series, which set no table between the grid's points, are left out."""
    series_list = [series for series in plan_series(cell, list(slews), list(loads))
                   if series.get("kind", "combinational") in TIMING_TYPES]
    for series in series_list:
        series["charge_point"] = None
    return series_list


def simulated_tables(cell, corner, slews, loads, header, netlist_dir, build_dir="build",
                     jobs=None, guess=None):
    """The timing tables of a cell at one corner simulated at the slews and loads given, as
    the characteriser runs them, without the charge series. guess, a delay and a transition
    in seconds, stands for the neighbour of each series' first point, which sets its window
    and step; without it that point takes the characteriser's first guess."""
    series_list = timing_series(cell, slews, loads)
    for series in series_list:
        if guess is not None:
            series["guess"] = guess
    deck = arc_deck(cell, corner, series_list, header, current_netlist(cell, corner, netlist_dir))
    values = run_decks([deck], build_dir=build_dir, jobs=jobs)[0]
    return assemble(cell, corner, series_list, values, header, with_charge=False)


def grid_study(cells, corner, axes, header, netlist_dir, tables_dir, out_dir, build_dir="build",
               jobs=None):
    """Simulate the points of SHARES in every interval of every table of each cell at one
    corner, a deck for each share, so that each deck is the size of the cell's own."""
    decks, plans = [], []
    for cell in cells:
        slews, loads = grid(cell, corner_axes(axes, corner))
        netlist = current_netlist(cell, corner, netlist_dir)
        for index, shares in enumerate(SHARES):
            series_list = timing_series(cell, along(slews, shares[0]), along(loads, shares[1]))
            deck = arc_deck(cell, corner, series_list, header, netlist)
            decks.append(replace(deck, name=f"{deck.name}_grid{index}"))
            plans.append((cell, series_list, shares))

    results = run_decks(decks, build_dir=build_dir, jobs=jobs)
    rows_of = {}
    for (cell, series_list, shares), values in zip(plans, results):
        mid_tables = assemble(cell, corner, series_list, values, header, with_charge=False)
        grid_tables = read_tables(Path(tables_dir) / corner.name / f"{cell.name}.json")
        rows_of.setdefault(cell.name, []).extend(misses(grid_tables, mid_tables, shares))
    summary = {}
    for name, rows in rows_of.items():
        summary[name] = {"points": len(rows), "misses": sum(row["miss"] for row in rows),
                         "worst": worst(rows)}
        columns = list(rows[0])
        lines = [",".join(columns)] + [",".join(str(row[key]) for key in columns) for row in rows]
        write_if_changed(Path(out_dir) / corner.name / f"{name}.csv", "\n".join(lines) + "\n")
    return summary
