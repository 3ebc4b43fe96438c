import argparse
import os
import statistics
import subprocess
import tempfile
import time
from pathlib import Path

from serviceage import config
from serviceage.config import load_devices, model_lines, spice_init
from serviceage.spice.runner import SPICEINIT

# an inverter of each kit's own sizes, the cells' first stage; sg13g2's with the drain and
# source areas of the kit's inv_1
INVERTERS = {
    "sky130": ["xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
               "xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"],
    "sg13g2": ["xn y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 "
               "ps=2.16e-06",
               "xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 "
               "pd=2.92e-06 ps=2.92e-06"],
}
TRANSIENTS = 50
STEP = 1e-12                    # s, the largest step of every transient
STOP = 2e-9                     # s


def timed_run(folder, name, text, init):
    Path(folder, ".spiceinit").write_text(init)
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    start = time.perf_counter()
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                               text=True, env={**os.environ, "HOME": folder})
    elapsed = time.perf_counter() - start
    if completed.returncode != 0 or "deck done" not in completed.stdout:
        raise RuntimeError(f"{name}: ngspice exited with {completed.returncode}")
    return elapsed


def decks(kit):
    config.use_kit(kit)
    devices = load_devices()
    models = model_lines(devices)
    init = spice_init(devices) or SPICEINIT
    load = f"* model load of {kit}\n{models}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n" \
           'echo "deck done"\n.endc\n.end\n'
    runs = []
    for index in range(TRANSIENTS):
        rise = 20e-12 + index * 4e-12
        runs += [f"alter @va[pwl] = [ 0 0 10p 0 {10e-12 + rise:g} 1.2 1 1.2 ]",
                 f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "destroy all"]
    inverter = "\n".join([f"* {TRANSIENTS} transients of an inverter of {kit} at 1.2 V", models,
                          ".temp 25", *INVERTERS[kit], "vdd vdd 0 1.2", "va a 0 pwl(0 0 1 0)",
                          "cl y 0 5f", ".control", "set num_threads=1", *runs,
                          'echo "deck done"', ".endc", ".end", ""])
    return load, inverter, init


def main():
    parser = argparse.ArgumentParser(
        description="Model load and the cost of one inverter transient of each kit, interleaved")
    parser.add_argument("--repeats", type=int, default=3)
    args = parser.parse_args()
    plans = {kit: decks(kit) for kit in INVERTERS}
    times = {kit: {"load": [], "deck": []} for kit in INVERTERS}
    with tempfile.TemporaryDirectory() as folder:
        for _ in range(args.repeats):
            for kit, (load, inverter, init) in plans.items():
                times[kit]["load"].append(timed_run(folder, f"load_{kit}", load, init))
                times[kit]["deck"].append(timed_run(folder, f"inverter_{kit}", inverter, init))
    for kit, found in times.items():
        load = statistics.median(found["load"])
        deck = statistics.median(found["deck"])
        per = (deck - load) / TRANSIENTS
        print(f"| {kit} | model load {load:.3f} s | {TRANSIENTS} transients {deck:.3f} s | "
              f"{per * 1000:.2f} ms a transient | median of {args.repeats} |")


if __name__ == "__main__":
    main()
