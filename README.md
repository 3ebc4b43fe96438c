# serviceage

serviceage turns a stated bias-temperature-instability (BTI) threshold-shift model into aged
standard-cell timing for sky130. It characterises its own cells with ngspice on the sky130
combined device models and writes one Liberty file per corner, which OpenSTA and Yosys read.
Every number in a written library comes from the project's own ngspice runs.

The design is described in doc/ and in the review table doc/design_review.rst. This release
builds the characterisation chain on the first two cells, sa_inv_1 and sa_nand2_1, at the two
fresh corners. Every cell, corner, study and check that is not built yet is a row of
signoff/pending.

## Set-up and use

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make libs` | creates the Python environment in .venv and writes the libraries under build/lib |
| `make test` | `make libs`, then pytest, then `signoff run` on both configurations and the per-cell kit median |

The stages, each a subcommand of `serviceage`:

| stage | writes | command |
|---|---|---|
| netlists per corner | build/CORNER/CELL.spice | `serviceage netlist` |
| characterisation | build/tables/CORNER/CELL.json | `serviceage characterise` |
| Liberty | build/lib/serviceage__CORNER.lib, build/lib/counterparts__tt_025C_1v80.lib, build/counterparts/NAME.spice | `serviceage liberty` |
| slew-axis check | (prints) | `serviceage check slew-axis` |
| per-cell kit median | (prints) | `serviceage check kit-median` |

Every ngspice result is cached under build/cache by the SHA-256 of the deck and of every file
that it includes, so a stage reruns only what changed.

## Tools

| tool | used for |
|---|---|
| ngspice | every simulation, one thread a run |
| OpenSTA (`sta`) and Yosys | read by signoff on every written library |
| `signoff` | the project's sign-off. It reruns each library's tables in ngspice and compares our fresh tables with the kit's. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending. |
| Python 3.11 | numpy, joblib (loky pool), liberty-parser, tqdm; pytest for the tests |

The device models are the tt section of `$PDK_ROOT/sky130A/libs.tech/combined`, included file
by file. Thresholds, slew points, slew derate and units are read from the header of
sky130_fd_sc_hd__tt_025C_1v80.lib, and each cell's area is the SIZE of its hd counterpart in the
kit's LEF.

## Cells and corners

| cell | function | hd counterpart | built |
|---|---|---|---|
| sa_inv_1 | Y = !A | inv_1 | yes |
| sa_nand2_1 | Y = !(A & B) | nand2_1 | yes |
| sa_inv_4, sa_nor3_1, sa_a22oi_1, sa_mux2_1, sa_ebufn_1 | | | pending |

| corner | VDD | T | built |
|---|---|---|---|
| tt_025C_1v80 | 1.8 V | 25 C | yes |
| tt_025C_1v20 | 1.2 V | 25 C | yes |
| tt_025C_1v20_5y_w98_in0 to _w75_in0 | 1.2 V | 25 C | pending |

Both supplies use 9 slews by 7 loads. Loads run geometrically between the first and last load
of the counterpart's index in the hd library. Slews run from 0.01 to 1.5 ns at 1.8 V and from
0.01 to 10 ns at 1.2 V, where the inverter's output transition reaches 6.5 ns at its last load.

## Kit comparison

@KIT@

## Budgets

@BUDGETS@
