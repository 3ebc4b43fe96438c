import argparse
import json
from pathlib import Path

from serviceage.bti.stress import read_stress

POINTS = [(3, 0), (6, 5), (9, 10)]     # (slew, load) indices of the 1.2 V grid


def main():
    parser = argparse.ArgumentParser(description="Aged over fresh delay of a few cells at three "
                                                 "points, with the devices each edge's network holds")
    parser.add_argument("corner", nargs="?", default="tt_025C_1v20_5y_w98_in0")
    parser.add_argument("--fresh", default="tt_025C_1v20")
    parser.add_argument("--cell", action="append", default=None)
    args = parser.parse_args()
    cells = args.cell or ["sa_inv_1", "sa_nand2_1"]

    print(f"| cell | table | slew | load | fresh | aged | aged / fresh | stressed devices |")
    print("|---|---|---|---|---|---|---|---|")
    for cell in cells:
        fresh = json.loads(Path(f"build/tables/{args.fresh}/{cell}.json").read_text())
        aged = json.loads(Path(f"build/tables/{args.corner}/{cell}.json").read_text())
        rows = read_stress(Path(f"build/stress/{args.corner}/{cell}.csv"))
        stressed = ", ".join(f"{row['instance']} ({row['device'].split('__')[1]}, "
                             f"{row['shift_mV']:g} mV)" for row in rows
                             if row["class"] == "aggressive")
        for fresh_arc, aged_arc in zip(fresh["arcs"], aged["arcs"]):
            for table in ("cell_rise", "cell_fall"):
                for i, j in POINTS:
                    before, after = fresh_arc[table][i][j], aged_arc[table][i][j]
                    print(f"| {cell} {fresh_arc['related_pin']} | {table} | "
                          f"{fresh['slews_ns'][i]:.3g} ns | {fresh['loads_pf'][j] * 1000:.3g} fF | "
                          f"{before * 1000:.1f} ps | {after * 1000:.1f} ps | "
                          f"{after / before:.4f} | {stressed} |")


if __name__ == "__main__":
    main()
