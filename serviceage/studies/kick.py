import argparse
import csv
import re
from pathlib import Path

from serviceage.characterise import grid, plan_series
from serviceage.config import corner_axes, load_cells, load_corners
from serviceage.files import measured_disable
from serviceage.liberty.header import read_header
from serviceage.spice.decks import arc_deck
from serviceage.spice.pull_move import disable_deck
from serviceage.spice.runner import run_decks

CELL = "sa_ebufn_1"
INVERTERS = ("XMNE", "XMPE", "XMNB", "XMPB")     # the instances that make te and teb
EDGE_V = 0.02                                    # V, width of the ideal edges' tanh
OUT = Path("build/kick_study")


def ideal_netlist(built, path):
    """The built netlist with te and teb taken from TE_B by ideal sources.

    With edges that switch together within a few millivolts the stage lets go within
    picoseconds, so what the second simulation still reads is the time the pull needs to
    carry away the charge that the turning-off devices put on Z (review row A26).
    """
    lines = Path(built).read_text().splitlines()
    found = [line.split()[0] for line in lines if line.split()[:1] and
             line.split()[0] in INVERTERS]
    if sorted(found) != sorted(INVERTERS):
        raise SystemExit(f"{built}: expected the instances {', '.join(INVERTERS)}, found "
                         f"{', '.join(found) or 'none'}")
    high = (f"(1 + tanh((v(TE_B,VGND) - v(VPWR,VGND) / 2) / {EDGE_V:g})) / 2")
    kept = []
    for line in lines:
        if line.split()[:1] and line.split()[0] in INVERTERS:
            continue
        kept.append(line)
        if line.lower().startswith(f".subckt {CELL}"):
            kept += [f"Bteb teb VGND V = v(VPWR,VGND) * {high}",
                     f"Bte te VGND V = v(VPWR,VGND) * (1 - {high})"]
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(kept) + "\n"
    text = re.sub(r"^\* .*written by serviceage netlist$",
                  f"* {CELL} with ideal enable edges, written by serviceage.studies.kick", text,
                  count=1, flags=re.MULTILINE)
    path.write_text(text)
    return path


def decks_for(cell, corner, header, netlist, slew, load, variant):
    """The held-current point of both disables and the second simulation of each."""
    series = [item for item in plan_series(cell, [slew], [load]) if item.get("kind") == "disable"]
    held = arc_deck(cell, corner, series, header, netlist)
    held.name += f"_kick_{variant}"
    decks = [held]
    for start in (1, 0):
        deck = disable_deck(cell, corner, netlist, header, start, slew, load)
        deck.name += f"_kick_{variant}"
        decks.append(deck)
    return series, decks


def every_slew(cell, corner, header, axes, jobs):
    """The table's disable times against the second simulation at each slew, first load."""
    slews, loads = grid(cell, corner_axes(axes, corner))
    built = Path("build") / corner.name / f"{CELL}.spice"
    measured = {}
    for slew in slews:
        measured[slew] = measured_disable(Path("build/tables") / corner.name / f"{CELL}.json",
                                          CELL, slew)
    decks = [disable_deck(cell, corner, built, header, start, slew, loads[0])
             for slew in slews for start in (1, 0)]
    for deck in decks:
        deck.name += "_every_slew"
    results = iter(run_decks(decks, build_dir="build", jobs=jobs))
    print(f"| {corner.name}, slew | from 1: table, second, error | from 0: table, second, error |")
    print("|---|---|---|")
    for slew in slews:
        cells = []
        for start, table in ((1, "cell_fall"), (0, "cell_rise")):
            values = next(results)
            second = (values["move"] - values["drift"]) * 1e12
            written = measured[slew][table] * 1e3
            cells.append(f"{written:.2f}, {second:.2f} ps, {(written / second - 1) * 100:+.1f} %")
        print(f"| {slew:g} ns | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser(
        description="Both disable times of sa_ebufn_1 at the three-state check's point, as built "
                    "and with ideal enable edges, or as built at every slew (--every-slew); the "
                    "tables go to standard output, the first also to build/kick_study/CORNER.csv")
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--every-slew", action="store_true")
    args = parser.parse_args()
    data, cells, axes = load_cells()
    corners = load_corners()
    header = read_header(data["kit_header"])
    cell = cells[CELL]
    chosen = args.corners or [name for name, corner in corners.items() if not corner.aged]
    if args.every_slew:
        for name in chosen:
            every_slew(cell, corners[name], header, axes, args.jobs)
        return
    for name in chosen:
        corner = corners[name]
        slews, loads = grid(cell, corner_axes(axes, corner))
        slew, load = slews[len(slews) // 2], loads[0]
        built = Path("build") / corner.name / f"{CELL}.spice"
        variants = {"as built": built,
                    "ideal enable edges": ideal_netlist(built, OUT / corner.name / f"{CELL}.spice")}
        plans, decks = [], []
        for variant, netlist in variants.items():
            series, found = decks_for(cell, corner, header, netlist, slew, load,
                                      variant.split()[0])
            plans.append(series)
            decks += found
        results = run_decks(decks, build_dir="build", jobs=args.jobs)
        rows = []
        for number, variant in enumerate(variants):
            held, *second = results[3 * number: 3 * number + 3]
            for index, item in enumerate(plans[number]):
                start = 1 if item["out_edge"] == "fall" else 0
                values = second[0] if start else second[1]
                table_ps = held[f"m{index}_0_0_d"] * 1e12
                move_ps, drift_ps = values["move"] * 1e12, values["drift"] * 1e12
                rows.append({"corner": corner.name, "variant": variant, "from": start,
                             "slew_ns": slew, "load_pf": load,
                             "held_current_ps": f"{table_ps:.2f}",
                             "move_ps": f"{move_ps:.2f}", "drift_ps": f"{drift_ps:.2f}",
                             "second_ps": f"{move_ps - drift_ps:.2f}",
                             "error_pct": f"{(table_ps / (move_ps - drift_ps) - 1) * 100:+.1f}"})
        OUT.mkdir(parents=True, exist_ok=True)
        with open(OUT / f"{corner.name}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"| {corner.name} | variant | from | held current | move - drift | error |")
        print("|---|---|---|---|---|---|")
        for row in rows:
            print(f"| {row['corner']} | {row['variant']} | {row['from']} | "
                  f"{row['held_current_ps']} ps | {row['move_ps']} - {row['drift_ps']} = "
                  f"{row['second_ps']} ps | {row['error_pct']} % |")


if __name__ == "__main__":
    main()
