import csv
import sys
from pathlib import Path

from serviceage.config import load_corners

PATHS = Path("build/paths")


def rows(name):
    path = PATHS / name
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; `serviceage paths` writes it")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def main():
    corners = [name for name in load_corners() if (PATHS / f"{name}.csv").is_file()]
    print("| path | edge | corner | STA arrival | SDF arrival | ngspice delay | error |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        for row in rows(f"{corner}.csv"):
            print(f"| {row['path']} | {row['input_edge']} to {row['output_edge']} | {corner} | "
                  f"{float(row['sta_ns']):.4f} | {float(row['sdf_ns']):.4f} | "
                  f"{float(row['ngspice_ns']):.4f} | {float(row['error_pct']):+.2f} % |")
    aged = [corner for corner in corners if (PATHS / f"ways_{corner}.csv").is_file()]
    if "--ways" not in sys.argv[1:]:
        return
    print()
    print("| path | edge | corner | ngspice | aged Liberty | fresh Liberty and derate Tcl | "
          "fresh Liberty and flat derate |")
    print("|---|---|---|---|---|---|---|")
    for corner in aged:
        for row in rows(f"ways_{corner}.csv"):
            print(f"| {row['path']} | {row['input_edge']} | {corner} | "
                  f"{float(row['ngspice_ns']):.4f} | {float(row['aged_ns']):.4f} "
                  f"({float(row['aged_error_pct']):+.2f} %) | {float(row['derate_ns']):.4f} "
                  f"({float(row['derate_error_pct']):+.2f} %) | {float(row['flat_ns']):.4f} "
                  f"({float(row['flat_error_pct']):+.2f} %, {float(row['flat_derate']):.4f}) |")


if __name__ == "__main__":
    main()
