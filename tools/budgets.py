import statistics
import subprocess
import tempfile
import time
from pathlib import Path

from serviceage.characterise import grid, plan_series
from serviceage.config import load_cells, load_corners, model_lines
from serviceage.liberty.header import read_header
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import SPICEINIT, parse_output


def timed_run(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    start = time.perf_counter()
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                               text=True, env={"HOME": folder, "PATH": "/usr/local/bin:/usr/bin:/bin"})
    elapsed = time.perf_counter() - start
    if completed.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {completed.returncode}")
    return elapsed, completed.stdout + completed.stderr


def main():
    data, cells, axes = load_cells()
    corners = load_corners()
    header = read_header(data["kit_header"])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)

        # MODEL LOAD
        load_deck = ("* model load\n" + model_lines() + "\nv1 a 0 1\nr1 a 0 1k\n"
                     ".control\nop\n.endc\n.end\n")
        loads = [timed_run(folder, "load", load_deck)[0] for _ in range(3)]
        load_time = statistics.median(loads)
        print(f"| model load, tt section by direct includes | {load_time:.2f} s (median of 3) |")

        # DECKS
        for corner in corners.values():
            for cell in cells.values():
                slews, points = grid(cell, axes[corner.axes])
                series_list = plan_series(cell, slews, points)
                netlist = Path("build") / corner.name / f"{cell.name}.spice"
                deck = arc_deck(cell, corner, series_list, header, netlist)
                elapsed, output = timed_run(folder, deck.name, deck.text)
                parse_output(deck, output)
                transients = sum(len(s["slews_ns"]) * len(s["loads_pf"]) for s in series_list)
                per_transient = (elapsed - load_time) / transients
                print(f"| {cell.name} at {corner.name} | {transients} transients, deck "
                      f"{elapsed:.1f} s, {per_transient * 1000:.0f} ms a transient |")


if __name__ == "__main__":
    main()
