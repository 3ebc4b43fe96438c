# serviceage

serviceage turns a stated bias-temperature-instability (BTI) threshold-shift model into aged
standard-cell timing. It characterises its own cells with ngspice on the kit's device models
and writes one Liberty file per corner, with per-cell ageing derates for OpenSTA beside each
aged corner. OpenSTA reads every library with no warning and Yosys maps a design onto it with
ABC. Every number in a written library comes from the project's own ngspice runs.

The model is the one of the reference on fast BTI stress and recovery under DVFS: a power law
under stress, logarithmic recovery and superposition at a supply step. Its constants are
inputs (config/bti.toml), not facts the project claims. The five-year shifts at 1.2 V come
from Table I of the reference on BTI-induced activation failure of DRAM in 3D-stacked systems,
read from the reference text into config/workloads.csv by tools/extract_workloads.py.

This release builds sky130: eight cells at two fresh corners, at the five aged corners of
Table I with every input held low (_in0) and at the five with every input held high (_in1).
It also steps the supply through the DVFS profiles of config/sky130/dvfs.toml, gives the
shifts and the ring's slow-down at every guard-band point, and builds the four guard-band
corners: each profile's worst point (right after a step down) and best point (right after a
step up). On the IHP SG13G2 kit it sweeps the lv and hv devices, extracts their thresholds,
proves the threshold shift and builds its own eight cells at typ_1p20V_25C and at the five
Table I corners with every input low (`serviceage --kit sg13g2 libs`). Every cell, corner,
study and check that is not built, and every figure not met, is a row of signoff/pending,
which CI prints.

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make libs` | creates the Python environment in .venv and runs `serviceage libs` and `serviceage --kit sg13g2 libs`, the full build of every stage below but the grid study, with its checks, each stage with its time |
| `make test` | CI's build (`serviceage libs --aged-sample` of each kit), then pytest, `signoff run` on the four configurations, the per-cell kit median of each kit and `serviceage report --aged-sample` |

`bash .ci/run` installs what the tests use (GNU time, make, Icarus Verilog, patch, setpriv),
runs `make test` and prints signoff/pending. serviceage stops with one line when the current
folder is not the root of the project whose package it imports, so a copy of the checkout
needs its own environment (`make env` in the copy).

CI builds a fixed sample, to end within 60 minutes on two cores. On sky130 it is every cell at
the fresh corners, w98_in0 and w98_in1, and the six `[aged_sample]` cells of
config/sky130/cells.toml at the other four _in0 corners and the field profile's two
guard-band corners; on sg13g2 every cell at typ_1p20V_25C and its six `[aged_sample]` cells at
w98. What it leaves out stands on signoff/pending as a present row. `serviceage libs
--aged-sample` records the sample in build/sample.toml (build/sg13g2/ for sg13g2), each stage
run alone builds and checks exactly that sample, and `serviceage libs` removes the record.

## Sign-off

`signoff` is the project's sign-off tool. It reads each library with OpenSTA and Yosys,
reruns each delay and slew table in ngspice at a grid point and between points on the very
netlist of that corner, and compares our fresh tables with the kit's. Its last line decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending.

| configuration | judges |
|---|---|
| signoff/serviceage.toml | every sky130 library at every corner (`-D build=sample` for CI's build), and the planted faults |
| signoff/counterparts.toml | our fresh tables at tt_025C_1v80 under the names of their sky130_fd_sc_hd counterparts, against the kit |
| signoff/serviceage_sg13g2.toml | every sg13g2 library (kit ihp-sg13g2), `-D build=sample` for CI's build |
| signoff/counterparts_sg13g2.toml | our fresh tables of the seven combinational cells at typ_1p20V_25C under the names of their sg13g2_stdcell counterparts |

The files signoff/*.limits.toml are the specification's and are locked.

## Stages

`serviceage libs` runs these stages in one process; each is also a subcommand. Every stage
takes `--kit` (sky130 by default), which picks config/KIT/ and cells/KIT/. A kit other than
sky130 builds the same files under build/KIT/, so no table of two kits meets.

| stage | writes | command |
|---|---|---|
| device sweeps | build/sweeps/DEVICE_WxL/TEMP/idvg.csv, idvd.csv | `serviceage sweep` |
| threshold extraction | build/vt/table.csv, fits.json, build/report/vt.md | `serviceage vt` |
| shift proof | build/bti/wrappers.spice, build/vt/shift_proof.csv | `serviceage shift-proof` |
| the three stages above alone | (as above) | `serviceage devices` |
| stress assignment | build/stress/CORNER/CELL.csv | `serviceage stress` |
| stress-class check | (prints) | `serviceage check stress-classes` |
| netlists per corner | build/CORNER/CELL.spice | `serviceage netlist` |
| characterisation | build/tables/CORNER/CELL.json | `serviceage characterise` |
| Liberty | build/lib/serviceage__CORNER.lib, counterparts__tt_025C_1v80.lib, build/samples/*.lib | `serviceage liberty` |
| derates | build/derate/CORNER.csv, CORNER.tcl | `serviceage derate` |
| derate-sense and derate-magnitude checks | (prints); build/derate/gate_sources/ | `serviceage check derate-sense`, `derate-magnitude` |
| slew-axis, input-capacitance, three-state and enable-history checks | (prints); build/three_state/, build/enable_history/CORNER.csv | `serviceage check slew-axis`, `input-cap`, `three-state`, `enable-history` |
| Yosys mapping, proof and simulation | build/synth/ | `serviceage synth` |
| timed paths with SPEF and SDF | build/paths/ | `serviceage paths` |
| ring oscillator | build/ring/ | `serviceage ring` |
| DVFS profiles: shifts at every step, the ring at every guard-band point | build/dvfs/PROFILE.csv, PROFILE_curve.csv, hand.csv; the points' stress files beside the corners' | `serviceage dvfs` (the stress files: `serviceage stress`) |
| per-cell kit median | (prints) | `serviceage check kit-median` |
| report of every kit's build, each of which it needs | build/report/report.md and figures | `serviceage report` |
| grid study, which chooses the axes and does not run in CI | build/grid/CORNER/CELL.csv | `serviceage grid-study` |

Every ngspice, Yosys, Icarus Verilog and OpenSTA result is cached under build/cache by the
SHA-256 of the tool's version and of every file and setting the run reads, files of the
project by their path in it, so a build copied with its checkout reruns nothing. `serviceage
libs` skips the stages that its last run completed while the project's sources, the kit's
files, the tools and the build's own files are as it left them (build/stages.json), and
holds the build alone while it runs. A
configuration, header, table or netlist that cannot be read or breaks a rule stops the
command with one line that names the file and the place.

The printed studies are modules of the package, run as `.venv/bin/python -m
serviceage.studies.NAME` with `--help` for their arguments: `step` (every grid point against a
fixed 1 ps step), `kick` (the charge that the turning-off stage of sa_ebufn_1 puts on Z),
`diffusion` (diffusion areas against the kit), `first_look` (aged over fresh at a few points)
and `disable_kit_table` (the kit's ebufn_1 disable tables). tools/ holds the generators of
committed files and tables: extract_workloads.py, budgets.py, derate_table.py, paths_table.py.

## Configuration

| file | holds |
|---|---|
| config/bti.toml | the threshold-shift model's constants, the voltage exponent, the lifetime and the anchor supply |
| config/workloads.csv | the Table I shifts, generated by tools/extract_workloads.py |
| config/KIT/devices.toml | the kit, the flavours and sizes swept, the sweep biases and the fit limits |
| config/KIT/cells.toml | the kit's Liberty header and LEF, the slew and load axes, each cell's pins, function and counterpart, the committed samples and CI's `[aged_sample]` |
| config/KIT/corners.toml | each corner's supply, temperature, axes, workload row and stressed input level |
| config/KIT/paths.toml | the timed paths, their slews, loads and wires |
| config/KIT/dvfs.toml | the DVFS profiles: each one's row, stressed input level and steps, and the devices' rated supply |
| cells/KIT/CELL.spice | one subcircuit a cell, with the kit's pin names |

## Tools

| tool | used for |
|---|---|
| ngspice | every simulation, one thread a run, under GNU time and setpriv (util-linux) |
| OpenSTA (`sta`) | the timed paths and the ring with SPEF and SDF, the derate test; signoff reads every library with it |
| Yosys 0.69 and Icarus Verilog | the mapping, proof and simulation of synth/design.v on every library |
| GNU `patch` and `time` | the tests' planted faults, and each ngspice run's peak memory |
| `signoff` | the project's sign-off |
| Python 3.11 | numpy, joblib, liberty-parser, tqdm, matplotlib, lmfit; pytest and scipy for the tests |

The sky130 device models are the tt section of `$PDK_ROOT/sky130A/libs.tech/combined`, included
file by file; the sg13g2 ones are the kit's PSP 103 models, compiled for ngspice and loaded
from each deck's start-up file, with the typical sections of cornerMOSlv.lib and cornerMOShv.lib. Thresholds, slew points, slew derate and units are read from the header of
sky130_fd_sc_hd__tt_025C_1v80.lib (sg13g2: sg13g2_stdcell_typ_1p20V_25C.lib, whose current
and leakage units the library takes too), and each cell's area is the SIZE of its counterpart
in the kit's LEF.

## Where things are

| path | contents |
|---|---|
| build/ | everything a build makes (ignored by git) |
| samples/ | sa_inv_1's Liberty at tt_025C_1v20 and at w98_in0 (samples/sg13g2/: at typ_1p20V_25C and w98), which signoff holds equal to the build |
| doc/results.md | the figures of every part with their runs: devices, thresholds, shift proof, cells and corners, input capacitance, three-state cell, aged corners, derates, synthesis, timed paths, kit comparison, ring oscillator and budgets |
| doc/method.rst | the characterisation method and the checks |
| doc/report.md | the committed copy of one full build's report, with its figures in doc/report/ |
| doc/design_review.rst | every finding against the design, its fix and what covers it |
| signoff/pending | every unmet figure and every part not built, with its reason |

## Headline figures

| figure | value | run |
|---|---|---|
| signoff on the full build | SIGNOFF PASS serviceage-full at all sixteen corners: liberty 448 of 448, logic 128 of 128, arcs 2576 of 2576, both faults caught | `serviceage libs` and `signoff run signoff/serviceage.toml`, commit 7a2cbc5 |
| kit comparison | every cell's median within 25 percent, 6.29 to 17.27 percent, pooled 11.85 percent; SIGNOFF PASS counterparts | `signoff run signoff/counterparts.toml`, `serviceage check kit-median`, full build of commit 99574c6 |
| derates | 380 of 380 written derates pass the sense and magnitude checks at the ten aged corners; the hand-table runs at w98_in0 and w98_in1 agree within 0.07 percent | `make libs`, commit 1b4db46 |
| greatest derate at w98 | 1.217 (sa_nor3_1 rising output) with inputs low, 1.475 (sa_inv_1 falling output on a 10 ns ramp) with inputs high | `serviceage report`, commit 1b4db46 |
| timed paths | every path and edge within 10 percent of ngspice at all twelve corners; the SDF gives the SPEF arrivals within 1 ps | `make libs`, commit 1b4db46 |
| ring oscillator of 11 sa_inv_1 at 1.2 V | df/f -13.04 percent at w98_in0, -8.09 percent at w98_in1 | `make libs`, commit 1b4db46 |
| DVFS guard-band points, row w98 | shifts equal to the hand-worked values to 0.01 mV at all six points; the ring slows by 7.14 percent at cycle_s4 and 14.84 percent at field_s3 (1.2 V), 0.75 and 1.54 percent at cycle_s3 and field_s4 (1.8 V); the gate-source runs agree within 0.011 percent at every point | `make libs`, commit ffd7ee9 |
| input capacitance | 72 of 72 within 2 percent of the check's own transient, worst -0.14 percent | `serviceage check input-cap`, commit 1b4db46 |
| `make libs` from an empty build, 8 cores | sky130 930.6 s wall and 6,277 CPU-s (characterisation 636 s), sg13g2 762.5 s and 4,667 CPU-s (574 s); the libraries and derates byte for byte those of the incremental build | each kit's `serviceage libs` under GNU time, commit 6fb53ae |
| a transient, 1.2 V, after / before the stop | sa_a22oi_1 20.4 / 49.5 ms, sa_mux2_1 45.1 / 169.3 ms, sa_ebufn_1 79.0 / 188.9 ms; 2.2 and 3.9 times sa_a22oi_1, short of the 1.5 times asked for (review row A17); 2.1 and 4.0 times in the cold build of 6fb53ae (sg13g2 3.0 and 5.8); 2.0 and 4.7 times with sa_ebufn_1's keepers | side by side, working tree of a30847d; the deck CPU of the cold `serviceage libs` of 6fb53ae and of the build of 7a2cbc5 |
| sg13g2 devices | shift proof within 0.079 mV at every flavour, value and temperature; an inverter transient costs 2.8 times sky130's | `serviceage --kit sg13g2 devices`, `tools/kit_cost.py` (doc/results.md, Devices and thresholds of sg13g2) |
| `make libs` again with nothing changed | 2.1 s, 0.12 percent of the two kits' 1,693 s cold build; each kit's `serviceage libs` 1.0 to 1.4 s | `make libs` right after those builds, commit 6fb53ae |
| `bash .ci/run` held to two cores | 1695 s, green: sky130's sample 1029 s (characterisation 673 s, the enable-history check 21 s), sg13g2's 418 s, pytest 97 s, signoff 64, 6, 10 and 9 s | a clean clone of 992b0a9, `taskset -c 6,7`, empty HOME |

The guard-band derates of every cell at each DVFS profile's worst and best point are in
doc/results.md (DVFS guard-band corners).

sg13g2, all eight cells at its six corners (doc/results.md, sg13g2 cells and libraries):

| sg13g2 figure | value | run |
|---|---|---|
| signoff on the full build | SIGNOFF PASS serviceage_sg13g2-full (liberty 168 of 168, logic 48 of 48, arcs 966 of 966) and counterparts_sg13g2 | `serviceage --kit sg13g2 libs`, `signoff run`, commit 99574c6 |
| kit median of each cell | sa_inv_1 6.99, sa_inv_4 9.75, sa_buf_1 2.65, sa_nand2_1 5.81, sa_nor3_1 3.59, sa_a22oi_1 6.98, sa_mux2_1 2.21 percent; pooled 4.26 | `serviceage --kit sg13g2 check kit-median`, full build of commit 99574c6 |
| timed paths, ring at w98 | 30 of 30 within 10 percent, worst -2.24 percent; df/f -5.63 percent | `serviceage --kit sg13g2 libs`, commit b6ef89a |

The budgets of every deck and of CI on two cores are in doc/results.md (Budgets).
