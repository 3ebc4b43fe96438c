import sys
from pathlib import Path

from serviceage.derate import greatest, read_derate_csv

CELLS = ["sa_inv_1", "sa_inv_4", "sa_nand2_1", "sa_nor3_1", "sa_a22oi_1", "sa_mux2_1",
         "sa_ebufn_1"]


def main():
    corners = sys.argv[1:] or sorted(path.stem for path in Path("build/derate").glob("*.csv"))
    print("| corner | " + " | ".join(CELLS) + " |")
    print("|---" * (len(CELLS) + 1) + "|")
    for corner in corners:
        rows = read_derate_csv(Path("build/derate") / f"{corner}.csv")
        found = greatest(rows)
        cells = []
        for cell in CELLS:
            best = {}
            for (name, _, _, _, table), row in found.items():
                if name == cell:
                    best[table] = max(best.get(table, 0.0), row["derate"])
            excluded = sum(1 for row in rows if row["cell"] == cell and not row["used"])
            if not best:
                cells.append("not built")
                continue
            cells.append(f"{best['cell_rise']:.3f} / {best['cell_fall']:.3f} ({excluded})")
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
