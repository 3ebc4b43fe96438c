import argparse
import time

import numpy as np

from serviceage.characterise import assemble, grid, plan_series
from serviceage.config import corner_axes, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import run_decks

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
BOUND_PS = 0.2
BOUND_PCT = 0.5


def main():
    parser = argparse.ArgumentParser(
        description="Every grid point with the per-point stop time and step against a fixed 1 ps step")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    data, cells, axes = load_cells()
    corners = load_corners()
    header = read_header(data["kit_header"])
    cell, corner = cells[args.cell], corners[args.corner]
    slews, loads = grid(cell, corner_axes(axes, corner))
    netlist = f"build/{corner.name}/{cell.name}.spice"

    decks, plans = [], []
    for step in (None, 1e-12):
        series_list = plan_series(cell, slews, loads)
        deck = arc_deck(cell, corner, series_list, header, netlist, fixed_step=step)
        deck.name += "_fixed" if step else ""
        decks.append(deck)
        plans.append(series_list)
    start = time.time()
    values = run_decks(decks, build_dir="build", jobs=args.jobs)
    tables = [assemble(cell, corner, plan, value, header) for plan, value in zip(plans, values)]
    print(f"{cell.name} at {corner.name}: {time.time() - start:.0f} s")

    misses = 0
    for own, reference in zip(tables[0]["arcs"], tables[1]["arcs"]):
        for table in TABLES:
            ours = np.array(own[table]) * 1000
            fixed = np.array(reference[table]) * 1000
            error = ours - fixed
            percent = np.abs(error) / np.abs(fixed) * 100
            miss = (np.abs(error) > BOUND_PS) & (percent > BOUND_PCT)
            misses += int(miss.sum())
            i, j = np.unravel_index(np.argmax(np.minimum(np.abs(error) / BOUND_PS,
                                                         percent / BOUND_PCT)), error.shape)
            print(f"  {own['related_pin']} {table}: worst {error[i, j]:+.3f} ps "
                  f"({percent[i, j]:.3f} %) at {slews[i]} ns, {loads[j]} pF; "
                  f"{int(miss.sum())} of {error.size} past 0.2 ps and 0.5 %")
    raise SystemExit(1 if misses else 0)


if __name__ == "__main__":
    main()
