import sys
from pathlib import Path

from serviceage.checks.pending import listed
from serviceage.derate import greatest, read_derate_csv

CELLS = ["sa_inv_1", "sa_inv_4", "sa_buf_1", "sa_nand2_1", "sa_nor3_1", "sa_a22oi_1",
         "sa_mux2_1", "sa_ebufn_1"]


def main():
    corners = sys.argv[1:] or sorted(path.stem for path in Path("build/derate").glob("*.csv"))
    print("| corner | " + " | ".join(CELLS) + " |")
    print("|---" * (len(CELLS) + 1) + "|")
    for corner in corners:
        rows = read_derate_csv(Path("build/derate") / f"{corner}.csv")
        found = greatest(rows)
        missed = set(listed("derate-sense")) | set(listed("derate-magnitude"))
        cells = []
        for cell in CELLS:
            best, gone = {}, set()
            for (name, pin, _, sense, table), row in found.items():
                if name == cell:
                    best[table] = max(best.get(table, 0.0), row["derate"])
                    if f"{name}/{pin}/{sense}/{table}/{corner}" in missed:
                        gone.add(table)
            excluded = sum(1 for row in rows if row["cell"] == cell and not row["used"])
            if not best:
                cells.append("not built")
                continue
            # a table whose greatest derate misses the derate-sense or derate-magnitude
            # check, and whose input edge the Tcl therefore leaves out, is marked *
            shown = [f"{best[table]:.3f}{'*' if table in gone else ''}"
                     for table in ("cell_rise", "cell_fall")]
            cells.append(f"{shown[0]} / {shown[1]} ({excluded})")
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
