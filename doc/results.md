# Results

These notes hold the figures of every part of serviceage, each with the command and the commit
of the run that made it. The printed studies ran from tools/ before they moved into the
package as serviceage.studies, so a figure names the script as it was run then. The method
behind the figures is in doc/method.rst, and doc/design_review.rst gives each finding with the
run that covers it.

## Devices

The device sweeps use the transistor subcircuits of `$PDK_ROOT/sky130A/libs.tech/combined`. The
combined library has no nfet_01v8_hvt, so the hvt flavour exists for the pfet only. The
flavours are read from the kit's models_fet.spice, and asking for any other flavour is an error
that lists them.

| device | sizes swept (W/L in um) |
|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15, 0.52/0.15, 0.65/0.15, 1.0/0.15 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15, 0.65/0.15, 1.0/0.15 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15, 1.0/0.15 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35, 1.0/0.35 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15, 0.64/0.15, 0.79/0.15, 1.0/0.15 |

Every size used in cells/sky130/ is in the table (nfet_01v8 0.65/0.15, pfet_01v8_hvt 1.0/0.15). The
binned models do not cover nfet_01v8_lvt below W = 0.42 um or pfet_01v8_lvt below L = 0.35 um,
and such a size stops the sweep with the device, size and temperature named. Each device and
size is swept at 25, 80 and 110 C in one deck:

* Id-Vg at Vds of 0.05, 1.2 and 1.8 V (both corner supplies), Vgs from 0 to 1.8 V in 5 mV steps;
* Id-Vd at Vgs of 0.6, 0.9, 1.2, 1.5 and 1.8 V, Vds from 0 to 1.8 V in 10 mV steps.

pfets are driven with negative voltages and written by magnitude, with Id positive in the on
state. At one Id-Vg and one Id-Vd bias per flavour the swept current agrees with a separate
`.op` run within 0.1 percent (tests/test_sweeps.py).

The figures in doc/devices/ show log Id-Vg of each flavour at its 1 um width at 25 and 110 C.
They were made by `serviceage sweep --doc-figures doc/devices` at commit cd938d5.

## Threshold extraction

`serviceage vt` reads the Id-Vg sweeps and writes build/vt/table.csv (device, W_um, L_um,
temperature_C, Vds_V, method, Vt_V), build/vt/fits.json, figures under build/report/vt/ and
the summary build/report/vt.md. Two thresholds are extracted from every curve:

* Constant-current Vt is the |Vgs| at which |Id| = 100 nA * W / L, interpolated in log|Id|
  between the two bracketing points. It is taken at |Vds| of 0.05, 1.2 and 1.8 V.
* Maximum-gm Vt is Vgs(gm max) - Id / gm - Vds / 2 on the 0.05 V curve.

A curve with no crossing, a NaN, two separate equal gm maxima or a gm maximum at the end of
the sweep stops the stage with the device, size, temperature and Vds named. The table is read
back by `read_table(path).vt(device, W, L, T, Vds, method)`. It interpolates linearly in
temperature, takes only swept sizes and refuses any temperature outside 25 to 110 C.

Vt in V at W = 1 um (pfets by magnitude, L = 0.35 um for pfet_01v8_lvt and 0.15 um for the
others):

| device | method | Vds (V) | 25 C | 80 C | 110 C |
|---|---|---|---|---|---|
| nfet_01v8 | constant current | 0.05 | 0.6941 | 0.6587 | 0.6407 |
| nfet_01v8 | constant current | 1.8 | 0.5995 | 0.5569 | 0.5341 |
| nfet_01v8 | max gm | 0.05 | 0.7455 | 0.7107 | 0.6941 |
| nfet_01v8_lvt | constant current | 0.05 | 0.6113 | 0.5735 | 0.5539 |
| nfet_01v8_lvt | constant current | 1.8 | 0.5025 | 0.4582 | 0.4345 |
| nfet_01v8_lvt | max gm | 0.05 | 0.6532 | 0.6240 | 0.6098 |
| pfet_01v8 | constant current | 0.05 | 0.7663 | 0.6399 | 0.5723 |
| pfet_01v8 | constant current | 1.8 | 0.5200 | 0.3835 | 0.3094 |
| pfet_01v8 | max gm | 0.05 | 0.7435 | 0.6305 | 0.5727 |
| pfet_01v8_lvt | constant current | 0.05 | 0.3666 | 0.2699 | 0.2191 |
| pfet_01v8_lvt | constant current | 1.8 | 0.2153 | 0.1071 | 0.0499 |
| pfet_01v8_lvt | max gm | 0.05 | 0.4841 | 0.4134 | 0.3760 |
| pfet_01v8_hvt | constant current | 0.05 | 0.8971 | 0.7867 | 0.7280 |
| pfet_01v8_hvt | constant current | 1.8 | 0.7695 | 0.6453 | 0.5795 |
| pfet_01v8_hvt | max gm | 0.05 | 0.8627 | 0.7593 | 0.7051 |

lmfit fits a straight line Vt(T) for every device, size, method and Vds. The worst of the 60
lines misses by 1.57 mV (the max-gm line of pfet_01v8 at 1 um), where 5 mV is allowed. The
alpha-power law Id = K * (Vgs - Vt)^alpha is fitted at 25 C to the 1.8 V curve, and to the
1.2 V curve up to Vgs = 1.2 V. The range runs from the curve's constant-current Vt plus 0.2 V
up to Vgs = Vds, and the fit is unweighted because the law stands for the drive near the
supply. Residuals are in percent of the largest current in the range. The worst of the 30 fits
misses by 2.32 percent (pfet_01v8_lvt at 1.8 V), where 5 percent is allowed. The first-order
derate and ring checks use the 1.2 V fit.

| device | alpha at 1.2 V | Vt at 1.2 V (V) | alpha at 1.8 V | Vt at 1.8 V (V) |
|---|---|---|---|---|
| nfet_01v8 | 1.486 ± 0.011 | 0.7129 | 1.168 ± 0.004 | 0.7565 |
| nfet_01v8_lvt | 1.244 ± 0.006 | 0.6521 | 1.102 ± 0.003 | 0.6597 |
| pfet_01v8 | 1.920 ± 0.007 | 0.5758 | 1.561 ± 0.009 | 0.6071 |
| pfet_01v8_lvt | 2.220 ± 0.005 | 0.1900 | 1.668 ± 0.013 | 0.3401 |
| pfet_01v8_hvt | 1.958 ± 0.010 | 0.7805 | 1.390 ± 0.009 | 0.8762 |

pfet_01v8_lvt leaks close to its target at 110 C. At Vgs = 0 its |Id| is 0.801 of the
constant-current target at 0.42/0.35 and |Vds| = 1.8 V (0.578 at 1.2 V), and 0.478 and 0.344
at 1/0.35, so its constant-current Vt at 1.8 V is only 50 mV at 1 um and 16 mV at 0.42 um. A
curve that starts above its target stops the stage, and build/report/vt.md lists every curve
above a tenth of its target.

These figures were made by `serviceage vt` at commit 3edbb1d. The counts of lines and fits
and the two worst are from `serviceage vt` in the working tree of 0901c6b, with the two sizes
of sa_buf_1 added to the sweep. Neither new size sets a worst figure.

## Devices and thresholds of sg13g2

The IHP SG13G2 kit's transistors are PSP 103 models, compiled for ngspice. Every sg13g2 deck
loads the compiled models psp103.osdi and psp103_nqs.osdi from its start-up file, and the
typical sections mos_tt of cornerMOSlv.lib and cornerMOShv.lib, as signoff's decks load them
(config/sg13g2/devices.toml). The lv devices are the cells' own, rated to 1.5 V and swept to
the cells' 1.2 V; the hv devices, rated to 3.3 V, are swept to 3.3 V at one wide size. W and
L are written with the suffix u, and a cell may set the drain and source areas and perimeters
(ad, as, pd, ps) on a device, which the gate-source wrapper passes on to the kit's subcircuit.
`serviceage --kit sg13g2 devices` runs the sweeps, the thresholds with their fits and the
shift proof into build/sg13g2/.

| device | sizes swept (W/L in um) | sweep supply, Id-Vg Vds and Id-Vd Vgs |
|---|---|---|
| sg13_lv_nmos | 0.55/0.13, 0.74/0.13, 1.48/0.13, 5/0.13 | 1.2 V; 0.05 and 1.2 V; 0.4 to 1.2 V |
| sg13_lv_pmos | 0.84/0.13, 1/0.13, 1.12/0.13, 2.24/0.13, 5/0.13 | as the nmos |
| sg13_hv_nmos | 5/0.45 | 3.3 V; 0.05 and 3.3 V; 1.1 to 3.3 V |
| sg13_hv_pmos | 5/0.45 | as the nmos |

Vt in V at W = 5 um (pfets by magnitude), `serviceage --kit sg13g2 vt` at 56e814e:

| device | method | Vds (V) | 25 C | 80 C | 110 C |
|---|---|---|---|---|---|
| sg13_lv_nmos | constant current | 0.05 | 0.4272 | 0.3890 | 0.3667 |
| sg13_lv_nmos | constant current | 1.2 | 0.3538 | 0.3064 | 0.2789 |
| sg13_lv_nmos | max gm | 0.05 | 0.5176 | 0.4793 | 0.4578 |
| sg13_lv_pmos | constant current | 0.05 | 0.4486 | 0.4062 | 0.3806 |
| sg13_lv_pmos | constant current | 1.2 | 0.3801 | 0.3333 | 0.3050 |
| sg13_lv_pmos | max gm | 0.05 | 0.4625 | 0.4233 | 0.3995 |
| sg13_hv_nmos | constant current | 0.05 | 0.6207 | 0.5821 | 0.5583 |
| sg13_hv_nmos | constant current | 3.3 | 0.5419 | 0.4979 | 0.4707 |
| sg13_hv_nmos | max gm | 0.05 | 0.6731 | 0.6351 | 0.6125 |
| sg13_hv_pmos | constant current | 0.05 | 0.6635 | 0.6074 | 0.5736 |
| sg13_hv_pmos | constant current | 3.3 | 0.6251 | 0.5613 | 0.5227 |
| sg13_hv_pmos | max gm | 0.05 | 0.6427 | 0.5814 | 0.5445 |

The worst of the 33 Vt(T) lines misses by 1.58 mV, where 5 mV is allowed. The alpha-power law
is fitted at 25 C to the 1.2 V curves of the lv devices alone, the cells' own: alpha 1.680 ±
0.014 with Vt 0.4541 V for sg13_lv_nmos and 1.716 ± 0.009 with 0.4221 V for sg13_lv_pmos at
5 um, and the worst of the 9 fits misses by 1.13 percent, where 5 percent is allowed. No
curve leaks a tenth of its constant-current target at Vgs = 0. Against a hand reading of the
stored 5 um sweeps each method agrees within 0.5 mV (tests/test_sg13g2_devices.py, which also
shows that the nfet's Vt and the pfet's differ by more than ten times that).

The shift proof puts the gate-source wrapper around each flavour at its 5 um size and asks for
every Table I value at 25, 80 and 110 C: 360 rows of requested shifts and 36 of zero, all
within 1 mV. The worst is +0.079 mV (sg13_hv_pmos at 80 C, constant current at 0.05 V, 35.3
mV requested); the lv devices stay within 0.013 mV. With the areas and perimeters of the kit's
inv_1, a wrapped lv device at a zero shift draws the current of the device alone to 2.1e-15
of it, and at 1 mV it differs by 2.6 percent (tests/test_sg13g2_devices.py).

## sg13g2 cells and libraries

The sg13g2 cells in cells/sg13g2/ keep the topologies and instance names of the sky130 cells,
with the kit's pin names and its two power pins, VDD and VSS. Every device is one finger of
sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um with the kit's one-finger drain and source:
ad = as = W x 0.34 um and pd = ps = 2 (W + 0.34 um). The widths come from the swept sizes of
config/sg13g2/devices.toml. Each candidate was simulated beside its sg13g2_stdcell
counterpart's own netlist at 25 C and 1.2 V, over five slews and five loads of the kit's index
and every input and side state, and the one whose median |ours / kit - 1| was least was kept
(scratch scripts before commit 0b72cde, not committed). With the same models and no layout
parasitics on either side, the kit's own widths came out best where the sweep held them.

| cell | sizes (W in um, nfet / pfet) | median against the kit's netlist |
|---|---|---|
| sa_inv_1, sa_nand2_1, sa_a22oi_1 | 0.74 / 1.12 | 0.00 % |
| sa_inv_4 | four legs of 0.74 / 1.12 | 0.53 % (single-finger legs, where the kit shares diffusion) |
| sa_buf_1 | 0.55 / 0.84, then 0.74 / 1.12 | 0.00 % |
| sa_nor3_1 | 0.74 / 1.12 | 1.20 % (the kit's nfet is 0.77 um, which is not swept) |
| sa_mux2_1 | select 0.55 / 0.84, data 0.74 / 1.0, output 0.74 / 1.12 | 0.00 % |
| sa_ebufn_2 | !A 0.74 / 1.12, te and teb 0.55 / 1.12, stack 1.48 / 2.24 | 5.34 %, before the keepers |

sa_ebufn_2 is sa_ebufn_1's clocked stage with the kit's ebufn_2 drive, since the kit has no
ebufn_1. Its enable devices sit next to Z, so a released Z on 10 fF moved by 9 mV while A
toggled, where the kit's cell, whose data devices sit next to Z, moved by 265 mV (a scratch
run before the keepers).
Two keepers were added after the grid study (review row A65): XMNK holds nz at VSS and XMPK
holds pz at VDD while Z is released, and both are off while Z is driven.

The header, thresholds, slew derate and units are read from sg13g2_stdcell_typ_1p20V_25C.lib,
whose current unit is 1uA and leakage unit 1pW, and the libraries write them as read. Each
cell's area is the SIZE of its counterpart in sg13g2_stdcell.lef (sa_inv_1 1.44 by 3.78 um).

### Axes

Each load axis runs from the first to the last load of the counterpart's index (1 fF to
0.3 pF; inv_4 to 1.2 pF; ebufn_2 5.5 fF to 0.607 pF), seven loads spaced geometrically with
one more in each of the first four intervals, as on sky130. The axes grew as follows, each
step found by `serviceage --kit sg13g2 grid-study` at typ_1p20V_25C and w98.

- The first slew axis, from the kit's 18.6 ps to 4 ns, held sa_nor3_1's rise at the fresh
  corner (3.79 ns at 0.3 pF) but not at w98 (4.02 ns; `serviceage --kit sg13g2 check
  slew-axis`), so the axis ends at 4.5 ns.
- sa_ebufn_2 missed 42 of 1320 midpoints, on its disable to 0. At a hold of 2 percent of VDD
  the held current rose back past its tenth after falling through it, so the time jumped
  between slews (review row A64), and the kit holds Z 5 percent off its rail instead.
- It then missed 2 midpoints at 6.8 fF, on the enable to 1, and 2 again at 7.4 fF with a load
  added at 6.69 fF: the step that nz put on Z crossed 20 percent of the swing there. The
  keepers removed the step (A65); the load stays.
- With the keepers it missed 11 midpoints, each its disable rise_transition at 68.3 ps, by
  +2.13 ps of 2 ps allowed, and took a slew at 62.2 ps.

- The five-point study (a third and two thirds of the way along each axis besides the middle,
  doc/method.rst, Grid) then found sa_inv_4 missing a third of the way along its last two load
  intervals, each of a ratio of 3.26: 18 of 2400 points at typ_1p20V_25C, worst cell_rise
  -94.62 ps of 90.92 ps at 4.167 ns and 0.6454 pF (commit 99574c6's study on the build of
  d0eb1c4). It took 0.20388 and 0.66466 pF, the geometric middles of those intervals.

On the final axes the five-point study found no miss in 260,880 points at the six corners
(`serviceage --kit sg13g2 grid-study`, the full build of commit 99574c6, whose sg13g2 tables
7a2cbc5 did not change). The closest at every corner is sa_inv_1's fall_transition at
0.4332 ns and 68.53 fF, from +9.38 ps of 11.95 ps allowed at typ_1p20V_25C to +10.21 ps of
12.24 ps at w75. sa_ebufn_2 was not studied at w75: its enable to 1 at 1.1315 ns and 71.7 fF
stops ngspice (a timestep too small at 20 ps, its own disable edge, with the 8.8 ps maximum
step that the neighbouring point gives; signoff/pending lists it). The slew-axis check leaves
0.42 ns of margin at w98 (sa_nor3_1 rising from C in 4.08 ns at 0.3 pF).

### Libraries

The full build, `serviceage --kit sg13g2 libs` on the tree of commit 99574c6, builds every cell
at the six corners:

| check | result |
|---|---|
| `signoff run signoff/serviceage_sg13g2.toml` | SIGNOFF PASS: liberty 168 of 168, logic 48 of 48, arcs 966 of 966, rebuilt 2 of 2 |
| `signoff run signoff/counterparts_sg13g2.toml` | SIGNOFF PASS: liberty 25 of 25, reference 1 of 1, logic 7 of 7, arcs 143 of 143 |
| stress classes | 15 of 15 (sa_inv_1, sa_nand2_1 and sa_ebufn_2 at the five aged corners) |
| derate sense and magnitude | 190 of 190 written derates; the hand-table runs at w98 within 0.24 percent |
| three-state level and disable | 12 of 12 and 12 of 12, closest +1.38 ps of 2 ps (w85 disable from 1, transition) |
| input capacitance | 36 of 36 |
| Yosys mapping, proof and simulation | 6 of 6 libraries: 54 cells, 413.68 um2, 13 equivalent cells proven, 256 vectors equal |
| timed paths (Metal1 and Metal2 from sg13g2_tech.lef) | 30 of 30 within 10 percent, worst -2.24 percent (w75 chain fall) |
| ring oscillator of 11 sa_inv_1 | df/f -5.63 percent at w98, -6.60 percent at w75; the gate-source run at w98 within 0.23 percent |

The greatest written derate at w98 is 1.321 (sa_ebufn_2) and the least of the eight cells'
greatest is 1.262 (sa_mux2_1), each on a rising output.

### Kit comparison

`signoff run signoff/counterparts_sg13g2.toml` compares our fresh tables of the seven
combinational cells, under their counterparts' names, with sg13g2_stdcell's at
typ_1p20V_25C, and `serviceage --kit sg13g2 check kit-median` gates each cell's median at 25
percent (the full build of b6ef89a; sa_inv_4's row and the pooled figure on the full build of
commit 99574c6):

| sg13g2 cell | our cell | entries | median error | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| inv_1 | sa_inv_1 | 484 | 6.99 % | +1.31 % | +1.81 % | -1.25 % | -2.11 % |
| inv_4 | sa_inv_4 | 572 | 9.75 % | +9.84 % | +7.40 % | -0.68 % | -1.67 % |
| buf_1 | sa_buf_1 | 484 | 2.65 % | -0.72 % | -1.14 % | -2.35 % | -2.49 % |
| nand2_1 | sa_nand2_1 | 968 | 5.81 % | +2.91 % | +1.59 % | -0.42 % | -0.44 % |
| nor3_1 | sa_nor3_1 | 1452 | 3.59 % | +0.98 % | +2.14 % | -0.21 % | +0.02 % |
| a22oi_1 | sa_a22oi_1 | 1936 | 6.98 % | +4.21 % | +3.75 % | +3.03 % | +1.55 % |
| mux2_1 | sa_mux2_1 | 1936 | 2.21 % | -0.19 % | +1.24 % | -1.86 % | -2.01 % |
| pooled | | 7832 | 4.26 % (reference check PASS) | | | | |

sa_inv_4 stands furthest from the kit: its four single-finger legs carry four drains on Y,
where the kit's four-finger device shares them, so its delays are 7 to 10 percent slow. The
entries run over our load points, and the two loads that the grid study added took its median
from 11.53 percent on the axis before to 9.75 percent.

## Threshold-shift model

The model is the one of the reference on fast BTI stress and recovery under DVFS, stated in
config/bti.toml. Its shape is fixed, and its constants (the power-law exponent, the recovery
slope per decade and its reference time, the exponent of the supply, the lifetime) are inputs,
not facts the project claims. serviceage.bti.model implements the three laws:

* stress, dVt(t) = A * t^n;
* recovery after the stress ends at ts, dVt(ts) * max(0, 1 - r * log10(1 + (t - ts) / t1));
* superposition at a supply step (Section VIII of that reference). At a step down the shift
  stressed so far recovers on its own clock, and the new level adds a fresh power-law
  component. At a step up the stressed shift goes on at the new level from its equivalent
  stress time, so a level split into two steps gives the same shift as one step.

The Table I corners take the five-year shifts directly, so the exponent, the recovery slope,
its reference time and the exponent of the supply matter only for the DVFS profiles (DVFS
profiles, below). `serviceage stress` reads config/bti.toml, and it stops when a key is
missing, unknown or not a number, when the exponent of the supply is not positive, or when
lifetime_years and anchor_vdd are not the five years and the 1.2 V supply that Table I and the
Table I corners are built for.

The five-year shifts at 1.2 V come from Table I (threshold voltage drifting per workload) of
the reference on BTI-induced activation failure of DRAM in 3D-stacked systems. They enter
config/workloads.csv through `python tools/extract_workloads.py REFERENCE`, which reads the
table from the reference text, so nothing is retyped:

| workload | aggressive (mV) | complementary (mV) |
|---|---|---|
| 98 % | 35.3 | 12.0 |
| 95 % | 34.8 | 15.1 |
| 90 % | 34.3 | 18.1 |
| 85 % | 33.7 | 20.0 |
| 75 % | 32.6 | 22.8 |

A shift is applied by wrapping a transistor in a subcircuit that puts a DC source in series
with its gate (templates/bti_wrapper.sp, one wrapper per flavour in build/bti/wrappers.spice).
The inner gate of an nfet sits dvt below its terminal and that of a pfet dvt above it, so a
positive dvt weakens either. The kit's model is not copied or edited.

`serviceage shift-proof` sweeps Id-Vg on a fresh device and on wrapped devices at each of the
ten Table I values and at zero, for each flavour at its 1 um width and at 25, 80 and 110 C.
Both Vt methods must see the requested shift within 1 mV and with its sign. The constant-current
Vt is taken at |Vds| of 0.05 and 1.2 V and the maximum-gm Vt at 0.05 V, so build/vt/shift_proof.csv
holds 450 rows of requested shifts and 45 of zero shift. The worst error of each flavour and
method:

| device | method | Vds (V) | worst error (mV) | where |
|---|---|---|---|---|
| nfet_01v8 | constant current | 0.05 | +0.0033 | 25 C, 18.1 mV |
| nfet_01v8 | constant current | 1.2 | +0.0039 | 80 C, 12.0 mV |
| nfet_01v8 | max gm | 0.05 | -0.0086 | 110 C, 32.6 mV |
| nfet_01v8_lvt | constant current | 0.05 | -0.0052 | 25 C, 33.7 mV |
| nfet_01v8_lvt | constant current | 1.2 | -0.0033 | 25 C, 32.6 mV |
| nfet_01v8_lvt | max gm | 0.05 | -0.0089 | 25 C, 32.6 mV |
| pfet_01v8 | constant current | 0.05 | +0.0085 | 80 C, 32.6 mV |
| pfet_01v8 | constant current | 1.2 | -0.0037 | 25 C, 18.1 mV |
| pfet_01v8 | max gm | 0.05 | -0.0031 | 110 C, 22.8 mV |
| pfet_01v8_hvt | constant current | 0.05 | -0.0113 | 25 C, 18.1 mV |
| pfet_01v8_hvt | constant current | 1.2 | -0.0028 | 25 C, 18.1 mV |
| pfet_01v8_hvt | max gm | 0.05 | +0.0017 | 80 C, 18.1 mV |
| pfet_01v8_lvt | constant current | 0.05 | +0.0121 | 80 C, 32.6 mV |
| pfet_01v8_lvt | constant current | 1.2 | -0.0072 | 25 C, 18.1 mV |
| pfet_01v8_lvt | max gm | 0.05 | -0.0047 | 110 C, 32.6 mV |

The worst of all is +0.012 mV, against a bound of 1 mV, and a zero shift measures below
1e-9 mV. The step ran its 15 decks in 2.7 s on this 8-core machine from an empty cache. These
figures were made by `serviceage shift-proof` at commit a91e6f9.

## Cells and corners

| cell | function | hd counterpart | devices | built |
|---|---|---|---|---|
| sa_inv_1 | Y = !A | inv_1 | nfet 0.65/0.15, pfet hvt 1.0/0.15 | yes |
| sa_inv_4 | Y = !A | inv_4 | four legs of inv_1 | yes |
| sa_buf_1 | X = A | buf_1 | inverter of nfet 0.42, pfet hvt 0.64, then an output inverter of nfet 0.52, pfet hvt 0.79 | yes |
| sa_nand2_1 | Y = !(A & B) | nand2_1 | nfets 0.65 in series, pfets hvt 1.0 | yes |
| sa_nor3_1 | Y = !(A \| B \| C) | nor3_1 | nfets 0.65, pfets hvt 1.0 three in series | yes |
| sa_a22oi_1 | Y = !((A1 & A2) \| (B1 & B2)) | a22oi_1 | nfets 0.65, pfets hvt 1.0 | yes |
| sa_mux2_1 | X = S ? A1 : A0 | mux2_1 | inverting mux stage and select inverter of 0.42 devices, output inverter as inv_1 | yes |
| sa_ebufn_1 | Z = A while TE_B is low | ebufn_1 | inverters of A, TE_B and !TE_B (nfet 0.42, pfet hvt 0.64; the pfet of !TE_B 1.0); output stacks as inv_1, with the devices of !A at the rails and the enable devices next to Z; keepers of nz and pz (nfet 0.42, pfet hvt 0.42) | yes |

Each cell is one subcircuit in cells/sky130/ with the hd pin names and order. Every device size they
use is one of the sizes that `serviceage sweep` sweeps. For every arc, every side state that
sensitises it is simulated, and a table without `when` holds at each point the greatest
delay and the greatest transition over those states. The select arc of
sa_mux2_1 is non-unate, so it is written as two timing groups, a positive_unate one (A0 low,
A1 high) and a negative_unate one (A0 high, A1 low), each with its own side state. signoff's
liberty and arcs checks accept that pair. sa_a22oi_1 carries 24 series of side states and
edges, 4224 transients in its 1.2 V deck, below the 5000 that config/sky130/cells.toml allows a deck.

| corner | VDD | T | built |
|---|---|---|---|
| tt_025C_1v80 | 1.8 V | 25 C | yes |
| tt_025C_1v20 | 1.2 V | 25 C | yes |
| tt_025C_1v20_5y_w98_in0, _w95_in0, _w90_in0, _w85_in0, _w75_in0 | 1.2 V | 25 C | yes; in CI for five cells |

The slew axes are shared by every cell of a supply, 12 slews from 0.01 to 2 ns at 1.8 V and 16
from 0.01 to 10 ns at 1.2 V, two of them added for sa_ebufn_1 (review row A41) and 2.75 ns for
sa_mux2_1 (review row A74). Each load axis runs from the first to the last load of the
counterpart's index in the hd library, with 11 to 14 loads. Both were chosen by the grid study
and are listed in config/sky130/cells.toml with the misses that made them. At every corner the last
slew must reach the largest output transition of that corner's tables. The closest is
sa_a22oi_1 rising from B2 at 1.8 V, 1.930 ns at its last load against the 2 ns axis, and at
1.2 V it is 7.33 ns against 10 ns (`serviceage check slew-axis`, commit 71af8bc).

`serviceage grid-study` simulates five points in every interval of every table, the middle of
both axes and the points a third and two thirds of the way along each (doc/method.rst, Grid),
and compares each with the bilinear value that OpenSTA would look up, at the arcs check's
bound of 5 percent or 2 ps. It runs outside CI. On the final axes, the full build of commit
7a2cbc5, it found 8 misses in 857,280 points of the eight cells at the sixteen corners, all in
sa_ebufn_1's disable from 1 fall_transition, one slew at each of four corners: 0.1459 ns at
the three 1.8 V corners (up to +2.85 ps of 2 ps allowed at tt_025C_1v80_dvfs_cycle_s3) and
0.6428 ns at tt_025C_1v20_dvfs_cycle_s4 (+4.21 ps of 3.36 ps). That transition dips over some
0.01 ns of slew, where the end of the TE_B ramp falls within the held current's last tenth, so
no point of the axis follows it (Three-state cell; signoff/pending lists it). Of the other
points the closest is sa_inv_4's cell_fall at tt_025C_1v80, 0.3643 ns and 7.27 fF, -2.16 ps
of 2.19 ps allowed. The study took 2100.5 s on eight cores, which a study of sg13g2 shared for
part of the run.

### How the axes grew

- Each cell's load axis started as 7 loads spaced geometrically between the first and last
  load of its hd counterpart's index. hd's slews stop at 1.5 ns, but sa_inv_1 rose in 1.91 ns
  at its last load at 1.8 V (`serviceage check slew-axis` on the 1.5 ns axis of commit
  b1bda92), so our 1.8 V axis runs to 2 ns.
- Geometric axes of 9 slews by 7 loads missed 26 of 576 midpoints at tt_025C_1v80 (worst
  -6.4 ps against 2 ps, cell_fall at 1.5 ns and 2.4 fF; a run of the study before commit
  9f98c76, with the first step rule). The slow end of each slew axis was then spaced linearly
  and each load axis took four points in its first four intervals. On these axes
  `serviceage grid-study` at commit cc5117c found no miss at either fresh corner: worst
  -1.98 ps of 2.14 ps allowed at 1.8 V (sa_inv_1 cell_fall) and +3.17 ps of 3.68 ps at 1.2 V
  (sa_nand2_1 rise_transition).
- The four cells added next were studied on the same rule. sa_inv_4 missed 8 of 440
  midpoints at 1.8 V (worst -25.18 ps of 21.27 ps, cell_fall at 1.875 ns and 0.1143 pF) and
  1 of 480 at 1.2 V (+58.86 ps of 55.24 ps, rise_transition at 2.75 ns and 0.1143 pF), and
  took two loads. sa_mux2_1 missed 10 of 1760 at 1.8 V (worst +6.45 ps of 4.03 ps,
  rise_transition at 1.875 ns and 0.004612 pF) and took one. Its misses came from the
  transition of the slowest side state jumping where two states traded places, and they went
  only when each table took its greatest transition.
- With those loads and each table holding the greatest transition, the study at commit
  e68dcc0 found no miss in 14,352 midpoints of the six cells at both fresh corners: worst
  -2.16 ps of 2.19 ps allowed at 1.8 V (sa_inv_4 cell_fall at 0.3643 ns and 7.27 fF) and
  +9.64 ps of 9.75 ps at 1.2 V (sa_a22oi_1 B1 rise_transition at 0.7321 ns and 0.63 fF). At
  w98 on the same axes it found none on the six combinational cells at commit 158b065 (worst
  +40.76 ps of 44.09 ps, sa_inv_4 fall_transition at 1.5 ns and 0.3688 pF).
- The clocked sa_ebufn_1 (review row A39) then missed at tt_025C_1v20 on its disable
  rise_transition at 0.1577 ns and, with that slew added, on its enable fall_transition at
  0.7321 ns (review row A41), so the 1.2 V axis took both slews. On those 15 slews the study
  at commit 646f98e found no miss in 10,416 midpoints of the seven cells at tt_025C_1v20 nor
  in 10,416 at w98, and none on sa_ebufn_1 at tt_025C_1v80 (commit 720da20, 1320 midpoints,
  worst -2.52 ps of 4.55 ps).
- sa_buf_1 on the rule's loads had no miss in 440 midpoints at 1.8 V and 560 each at
  tt_025C_1v20 and w98 (working tree of 0901c6b). Closest to the bound were -2.21 ps of
  4.53 ps at 1.8 V (cell_rise at 0.3643 ns and 0.6474 fF) and +9.78 ps of 24.65 ps at
  tt_025C_1v20 (fall_transition at 9 ns and 35.92 fF), +9.61 ps of 26.68 ps at w98.
- The study then took a third and two thirds of each interval besides its middle. On the build
  of d0eb1c4 `serviceage grid-study` (the code of commit 99574c6) found sa_inv_4 missing a third of the way along its last load interval, 0.17456
  to 0.5630591 pF: 4 of 3360 points at tt_025C_1v20, worst rise_transition +172.88 ps of
  156.56 ps at 9.333 ns and 0.3041 pF. sa_inv_4 took 0.31351 pF, the interval's geometric
  middle. At tt_025C_1v20_dvfs_field_s3 it found sa_mux2_1's A0 fall_transition at 2.5 ns and
  0.6 fF 0.02 ps past its bound (+5.24 ps of 5.22 ps), and the 1.2 V axis took 2.75 ns (the same study on the build of 99574c6).

## Input capacitance

Each input's rise_capacitance and fall_capacitance is the charge that its source delivers over
a full swing, divided by the swing, at the middle slew and the first load. `serviceage check
input-cap` compares every written figure with a transient of its own deck: the pin swings in
1.25 ns under the same side state and load, and the charge drawn up to 2 ns past the ramp,
over the swing, must agree within 2 percent. That catches a factor of 2, a figure of the wrong
pin or the wrong unit. It cannot catch a swap of rise and fall, because in our tables the two
differ by less than the bound (sa_nand2_1's B at 1.2 V would read +1.95 percent).

The window is the time scale of an edge that timing sees. A node between series devices goes
on charging through subthreshold current long after that: on sa_a22oi_1's A2 fall at 1.2 V the
node between the A1 and A2 nfets adds 1.9 percent between a few nanoseconds and 100 us. The
earlier reference, an AC run at 1 kHz integrated over the swing, counted that charge and put
the figure at -2.30 percent, and no AC frequency stands for an edge (A2 reads 1.751, 1.703 and
1.593 fF at 1 kHz, 1 MHz and 10 MHz, and sa_inv_1 is 3.1 percent off at 10 MHz already). The
charge after 100 us, less the leakage before and after the edge, is printed beside each
comparison and not judged (review row A50). With this check all 72 figures at both fresh
corners pass, the worst at -0.14 percent (sa_nand2_1's B fall at 1.8 V) and A2's fall at
-0.03 percent (`serviceage check input-cap` on the full build of the working tree of 56b4718).

## Three-state cell

sa_ebufn_1 writes three_state "TE_B" on Z, a combinational arc from A measured with TE_B low,
and a three_state_enable and a three_state_disable arc from TE_B. doc/method.rst gives how each
is measured. Its output stage is clocked: the pfet and nfet of !A sit at the rails, and the pfet
and nfet next to Z take teb and te, made from TE_B by two inverters, so that only internal edges
reach the output stage (review row A39). While Z is released, two keepers hold the nodes
between the output devices at their rails, XMNK (nz to VGND, gate teb) and XMPK (pz to VPWR,
gate te), both off while Z is driven (review row A73). The pfet of the second inverter, which
lifts teb, is 1.0 um wide, as wide as XMPT. The clocked stage's disable from 1 rises steadily
with the slew, from 221.1 ps at 0.01 ns to 2756.6 ps at 10 ns at tt_025C_1v20. signoff passes
every item of the cell at every corner, enable tables included, and notes that it does not
simulate three_state_disable entries (`signoff run signoff/serviceage.toml` on the full build
of commit 7a2cbc5).

The disable tables are timed with Z held by an ideal source 2 percent of VDD off its enabled
rail, from TE_B at 50 percent to the last crossing of a tenth of the held current before the
edge. Their transition tables hold the 90 to 10 percent fall time of that current over the
slew derate. `serviceage check three-state` simulates every disable table again with a deck of
its own (templates/three_state_held.sp) on that definition, at every corner the cell is built
at. Each table and its transition are run at three points of the table's axes and compared
with the corner's written Liberty tables, interpolated bilinearly as OpenSTA does. A point
passes within 2 ps or 5 percent of the simulated value, the bound of signoff's arcs check, and
a table passes when its delay and its transition pass at all three points. The points are a
grid point (0.75 ns at 1.8 V, 1 ns at 1.2 V, and 4.0557 fF), a point between grid points in
both axes (0.166605 and 0.3398 ns, 2.212 fF) and a point in the last interval of both axes
(1.875 and 9 ns, 54.448 fF). Each entry below is table / simulated, then their difference, with
the delay on the first line of each table and its transition on the second (`serviceage check
three-state` in `serviceage libs` on the full build of commit 7a2cbc5, whose figures are also in
build/three_state/CORNER.csv):

| corner | table | grid point | between points | last interval |
|---|---|---|---|---|
| tt_025C_1v80 | cell_rise (from 0) | 115.81 / 115.81 ps, 0.00 ps | 78.78 / 80.73 ps, -1.96 ps | 97.63 / 97.78 ps, -0.14 ps |
| tt_025C_1v80 | rise_transition | 48.36 / 48.37 ps, -0.01 ps | 16.09 / 16.59 ps, -0.50 ps | 104.04 / 104.03 ps, 0.00 ps |
| tt_025C_1v80 | cell_fall (from 1) | 171.86 / 171.86 ps, 0.00 ps | 126.60 / 128.11 ps, -1.51 ps | 170.44 / 170.69 ps, -0.25 ps |
| tt_025C_1v80 | fall_transition | 20.59 / 20.61 ps, -0.02 ps | 21.84 / 21.83 ps, +0.01 ps | 23.41 / 23.41 ps, 0.00 ps |
| tt_025C_1v20 | cell_rise (from 0) | 506.66 / 506.65 ps, +0.01 ps | 244.78 / 248.04 ps, -3.26 ps | 1786.33 / 1788.95 ps, -2.62 ps |
| tt_025C_1v20 | rise_transition | 155.44 / 155.40 ps, +0.04 ps | 55.15 / 56.55 ps, -1.40 ps | 920.06 / 920.79 ps, -0.73 ps |
| tt_025C_1v20 | cell_fall (from 1) | 669.63 / 669.61 ps, +0.02 ps | 393.78 / 396.51 ps, -2.73 ps | 2575.62 / 2580.01 ps, -4.39 ps |
| tt_025C_1v20 | fall_transition | 71.57 / 71.55 ps, +0.02 ps | 68.41 / 68.06 ps, +0.35 ps | 165.88 / 165.32 ps, +0.56 ps |
| tt_025C_1v20_5y_w98_in0 | cell_rise (from 0) | 524.48 / 524.46 ps, +0.01 ps | 250.53 / 253.89 ps, -3.35 ps | 1887.71 / 1890.24 ps, -2.54 ps |
| tt_025C_1v20_5y_w98_in0 | rise_transition | 162.87 / 162.83 ps, +0.03 ps | 56.71 / 58.29 ps, -1.58 ps | 918.33 / 918.79 ps, -0.46 ps |
| tt_025C_1v20_5y_w98_in0 | cell_fall (from 1) | 693.90 / 693.88 ps, +0.02 ps | 406.93 / 409.57 ps, -2.65 ps | 2738.94 / 2743.34 ps, -4.39 ps |
| tt_025C_1v20_5y_w98_in0 | fall_transition | 74.85 / 74.83 ps, +0.02 ps | 71.86 / 71.50 ps, +0.36 ps | 168.55 / 167.92 ps, +0.63 ps |
| tt_025C_1v20_5y_w95_in0 | cell_rise (from 0) | 529.19 / 529.18 ps, +0.01 ps | 252.12 / 255.49 ps, -3.37 ps | 1927.38 / 1929.82 ps, -2.43 ps |
| tt_025C_1v20_5y_w95_in0 | rise_transition | 163.08 / 163.04 ps, +0.04 ps | 56.77 / 58.36 ps, -1.60 ps | 917.94 / 918.30 ps, -0.36 ps |
| tt_025C_1v20_5y_w95_in0 | cell_fall (from 1) | 700.35 / 700.33 ps, +0.02 ps | 410.50 / 413.12 ps, -2.62 ps | 2781.87 / 2786.25 ps, -4.38 ps |
| tt_025C_1v20_5y_w95_in0 | fall_transition | 75.88 / 75.86 ps, +0.03 ps | 72.85 / 72.57 ps, +0.28 ps | 169.41 / 168.77 ps, +0.64 ps |
| tt_025C_1v20_5y_w90_in0 | cell_rise (from 0) | 533.76 / 533.73 ps, +0.02 ps | 253.67 / 257.05 ps, -3.38 ps | 1965.64 / 1968.14 ps, -2.50 ps |
| tt_025C_1v20_5y_w90_in0 | rise_transition | 163.29 / 163.24 ps, +0.04 ps | 56.82 / 58.43 ps, -1.61 ps | 917.41 / 917.82 ps, -0.41 ps |
| tt_025C_1v20_5y_w90_in0 | cell_fall (from 1) | 706.64 / 706.62 ps, +0.02 ps | 414.00 / 416.59 ps, -2.59 ps | 2823.44 / 2827.81 ps, -4.37 ps |
| tt_025C_1v20_5y_w90_in0 | fall_transition | 76.91 / 76.88 ps, +0.03 ps | 73.87 / 73.62 ps, +0.25 ps | 170.26 / 169.61 ps, +0.65 ps |
| tt_025C_1v20_5y_w85_in0 | cell_rise (from 0) | 536.64 / 536.62 ps, +0.02 ps | 254.65 / 258.04 ps, -3.38 ps | 1990.32 / 1992.80 ps, -2.49 ps |
| tt_025C_1v20_5y_w85_in0 | rise_transition | 163.35 / 163.31 ps, +0.03 ps | 56.85 / 58.46 ps, -1.61 ps | 917.14 / 917.54 ps, -0.40 ps |
| tt_025C_1v20_5y_w85_in0 | cell_fall (from 1) | 710.65 / 710.63 ps, +0.02 ps | 416.23 / 418.81 ps, -2.58 ps | 2849.78 / 2854.17 ps, -4.39 ps |
| tt_025C_1v20_5y_w85_in0 | fall_transition | 77.57 / 77.55 ps, +0.03 ps | 74.51 / 74.30 ps, +0.21 ps | 170.80 / 170.16 ps, +0.64 ps |
| tt_025C_1v20_5y_w75_in0 | cell_rise (from 0) | 540.91 / 540.88 ps, +0.03 ps | 256.11 / 259.50 ps, -3.39 ps | 2026.84 / 2029.44 ps, -2.60 ps |
| tt_025C_1v20_5y_w75_in0 | rise_transition | 163.44 / 163.38 ps, +0.05 ps | 56.89 / 58.50 ps, -1.61 ps | 916.65 / 917.13 ps, -0.48 ps |
| tt_025C_1v20_5y_w75_in0 | cell_fall (from 1) | 716.59 / 716.56 ps, +0.02 ps | 419.59 / 422.13 ps, -2.55 ps | 2888.68 / 2893.05 ps, -4.37 ps |
| tt_025C_1v20_5y_w75_in0 | fall_transition | 78.58 / 78.55 ps, +0.03 ps | 75.54 / 75.34 ps, +0.20 ps | 171.66 / 171.00 ps, +0.67 ps |

The check runs at all 16 corners, and all 32 disable tables pass, with their 32 transition
tables. The closest delay to its bound is the cell_rise between points at
tt_025C_1v80_dvfs_field_s4, -1.97 ps (-2.43 percent) of 4.06 ps allowed. The closest transition
is the rise_transition between points at w85_in0, -1.61 ps (-2.76 percent) of 2.92 ps
allowed. The stage took 27.8 s on eight cores. Were the two delay tables swapped, every delay
point would miss, the closest by -24.3 percent (cell_fall holding the disable from 0 at the
1.2 V grid point). The
check also requires each written library to hold every disable table that signoff/pending does
not list, equal to the characterised one, and none that it lists. A listed table and its
transition are judged on their characterised figures, which are what the writer would write,
so a row that passes is stale and fails the run. No row is listed, and every library holds
both disable tables with their transitions.

The three points do not see every feature of the disable from 1: its transition dips by 2 to
4 ps over some 0.01 ns of slew, where the end of the TE_B ramp falls within the held current's
last tenth. The grid study finds such a dip at four corners (Cells and corners), and
signoff/pending lists it.

`serviceage check enable-history` runs both enable edges at three points between the written
table's entries after three histories of the disabled cell (doc/method.rst, Three-state cell).
At all 16 corners the 32 enable tables pass against the slowest history, and at each of the
192 points the three histories agree within 0.004 ps. The closest delay is the cell_fall
between points at tt_025C_1v80, -1.37 ps of 13.61 ps allowed, and the closest transition is
the fall_transition between points at tt_025C_1v20 (0.866 ns, 0.63 fF), +0.75 ps (+1.71
percent) of 2.20 ps. The stage took 20.2 s on eight cores (the chain of `serviceage libs` on
the full build of commit 7a2cbc5). sg13g2's sa_ebufn_2 passes at its six corners the same
way, its histories within 0.004 ps (`serviceage --kit sg13g2 check enable-history` on the
full build of commit 99574c6).

Holding nz at ground has a cost on a bus that already stands at the level the cell enables
to. Enabling to 1 onto a Z at 1 on 5 fF, with only the load on Z, XMNT joins Z to nz, so Z
dips to 1007 mV at 1.2 V and to 1437 mV at 1.8 V, 16 and 20 percent of VDD (a scratch ngspice
run at 0.01 ns with fresh models on the netlist of commit 99574c6, which 7a2cbc5 keeps). A disable from 0 onto the same load lifts Z by 11 to 14 mV. The
characterisation, the checks and signoff start every enable with Z at the other rail, so no
table carries the dip.

With the pull of the study below attached and the driver enabled, Z stands at most 0.98
percent of VDD off its rail before the edge at every corner (the same run), against a bound of
2 percent.

The former second simulation is now a study, printed beside the check's verdicts as STUDY
lines, and it gates nothing. It times the move of Z by a tenth of VDD toward a pull that holds
the enabled level 1 percent off its rail, less the same move after an ideal switch-off. As teb
turns off the pfet next to Z, that pfet's overlap and channel charge lift Z, and the pull
carries only microamperes, so the study times the pull carrying that charge away and not the
driver. It reads the disable from 1 42.2 to 42.5 percent slower than the table at the 1.8 V
corners, and 53.3 to 58.9 percent slower at the 1.2 V corners (the same run). `.venv/bin/python -m
serviceage.studies.kick tt_025C_1v80 tt_025C_1v20` replaces the two enable inverters by ideal
edges that switch together, at the middle slew of each axis and the first load (the full build
of commit 7a2cbc5):

| corner | from | held current | pull move (move - drift) | error |
|---|---|---|---|---|
| tt_025C_1v80 | 1 | 6.18 ps | 255.23 - 99.50 = 155.73 ps | -96.0 % |
| tt_025C_1v80 | 0 | 19.44 ps | 70.72 - 31.40 = 39.31 ps | -50.6 % |
| tt_025C_1v20 | 1 | 3.95 ps | 963.82 - 487.36 = 476.46 ps | -99.2 % |
| tt_025C_1v20 | 0 | 37.21 ps | 129.20 - 60.79 = 68.41 ps | -45.6 % |

With a stage that lets go at once, the study still reads 156 and 476 ps. That time is the lift
of Z, which scales with the pull's weakness and not with the driver. The same study with
`--every-slew` runs at every slew of the axis, at the first load.

The kit's sky130_fd_sc_hd__ebufn_1 is a different cell, so its disable tables are set beside
ours for reference only. Ours at tt_025C_1v80 are interpolated at the kit's own index points
that lie inside our axes, in ps (`.venv/bin/python -m serviceage.studies.disable_kit_table`
on the full build of commit 99574c6):

| slew | kit cell_rise (from 0) | ours | kit cell_fall (from 1) | ours |
|---|---|---|---|---|
| 0.01 ns | 35.6 to 35.7 | 35.7 | 29.7 to 31.8 | 84.8 |
| 0.02305 ns | 41.0 | 40.4 | 27.1 to 27.2 | 89.5 |
| 0.05313 ns | 52.4 | 51.4 | 28.3 to 28.5 | 100.0 |
| 0.1225 ns | 67.8 to 68.0 | 71.0 | 25.1 | 118.7 |
| 0.2823 ns | 84.1 to 84.9 | 93.7 | 15.6 to 16.0 | 142.6 |
| 0.6507 ns | 100.6 to 102.4 | 113.4 | -6.4 to -6.0 | 168.0 |
| 1.5 ns | 101.9 to 106.9 | 108.5 | -58.6 | 175.6 |

Each entry spans the kit's loads from 2.76 to 35.16 fF. Its last load, 78.26 fF, lies past our
last load and is not used. Our disable from 0 is within 3.2 ps of the kit's up to 0.12 ns, 8.8
to 12.8 ps slower from 0.28 to 0.65 ns and 1.6 to 6.6 ps slower at 1.5 ns. Our disable from 1
waits for teb, two inverters after TE_B, and is 53 to 234 ps slower than the kit's, which falls
below zero at slow slews.

The capacitance of Z, measured with TE_B high (the full build of commit 7a2cbc5), is 0.512 fF
at 1.8 V and 0.541 fF at 1.2 V, for either level of A and either edge. With the enable devices
next to Z, no node of the stage follows Z through an open device. The input-capacitance check
agrees within 0.01 percent at both corners. The first version's stranded node between the
output pfets had put its falling figure 5.3 and 8.9 percent below the small-signal charge.

ebufn_1 is not in the counterparts library. The locked configuration of signoff's reference
check lists the six combinational cells, so the kit comparison cannot include it, and no median
is given for it.

## Aged corners

Each aged corner carries five years of BTI at one workload row of Table I, with every input
held at 0 while the devices age. `serviceage stress` finds from an operating point which
devices hold the stressed state, and those take the row's aggressive shift; all others take
the complementary one (doc/method.rst, Aged corners). build/stress/CORNER/CELL.csv lists each
instance with its Vgs, class and shift, and `serviceage netlist` puts each instance in the
gate-source wrapper of its flavour at that shift. With inputs low, every pfet whose gate is
low is stressed: both pfets of sa_inv_1 and sa_nand2_1's pull-ups, and in sa_ebufn_1 also the
nfets of the enabled pull-down stack, whose gates are high. In sa_buf_1 the first pfet and
the output nfet are stressed.

| corner | workload | aggressive | complementary |
|---|---|---|---|
| tt_025C_1v20_5y_w98_in0 | 98 % | 35.3 mV | 12 mV |
| tt_025C_1v20_5y_w95_in0 | 95 % | 34.8 mV | 15.1 mV |
| tt_025C_1v20_5y_w90_in0 | 90 % | 34.3 mV | 18.1 mV |
| tt_025C_1v20_5y_w85_in0 | 85 % | 33.7 mV | 20 mV |
| tt_025C_1v20_5y_w75_in0 | 75 % | 32.6 mV | 22.8 mV |

The five _in1 corners (tt_025C_1v20_5y_w98_in1 to _w75_in1) carry the same rows with every
input held at 1 instead, the other natural idle state. The operating point then stresses the
other network: the pull-down nfets of sa_inv_1, sa_inv_4, sa_nand2_1, sa_nor3_1 and
sa_a22oi_1 take the aggressive shift and their pfets the complementary one. sa_ebufn_1 idles
disabled (TE_B high), so the inverters of A and TE_B and the rail devices of !A flip, while
both enable devices next to Z hold no gate field. The hand class table (tests/cases/bti)
gives the classes of sa_inv_1, sa_nand2_1 and sa_ebufn_1 at each level, worked out from the
topology, and the stress-class check holds each corner to the classes of its own level.

A user picks the set by the idle state of the design, or the worse of the two. The same set is
the slower at every workload row, for every cell and output edge (`serviceage report` on the
full build of commit 1b4db46, Idle state, which gives every row; sa_ebufn_1's row from the same
report on the full build of commit 7a2cbc5). The figures are each set's greatest written
derate over the cell's arcs:

| cell | rising output slower with | w98 low / high | w75 low / high | falling output slower with | w98 low / high | w75 low / high |
|---|---|---|---|---|---|---|
| sa_inv_1 | inputs low | 1.191 / 1.059 | 1.174 / 1.117 | inputs high | 1.157 / 1.475 | 1.304 / 1.438 |
| sa_inv_4 | inputs low | 1.191 / 1.059 | 1.174 / 1.117 | inputs high | 1.155 / 1.464 | 1.298 / 1.428 |
| sa_buf_1 | inputs high | 1.078 / 1.237 | 1.151 / 1.218 | inputs low | 1.173 / 1.046 | 1.155 / 1.100 |
| sa_nand2_1 | inputs low | 1.191 / 1.059 | 1.174 / 1.117 | inputs high | 1.136 / 1.408 | 1.262 / 1.376 |
| sa_nor3_1 | inputs low | 1.217 / 1.070 | 1.199 / 1.134 | inputs high | 1.129 / 1.386 | 1.248 / 1.356 |
| sa_a22oi_1 | inputs low | 1.212 / 1.065 | 1.194 / 1.130 | inputs high | 1.125 / 1.374 | 1.240 / 1.345 |
| sa_mux2_1 | inputs high | 1.127 / 1.204 | 1.133 / 1.188 | inputs high | 1.208 / 1.216 | 1.185 / 1.209 |
| sa_ebufn_1 | inputs high | 1.129 / 1.248 | 1.140 / 1.220 | inputs high | 1.182 / 1.196 | 1.162 / 1.181 |

The greatest fall derates with inputs high sit at the slowest ramp, as those with inputs low do
(Derates): the nfets now carry the aggressive shift, and on a 10 ns ramp the output moves only
once the input has crossed their threshold. The ring of sa_inv_1 slows by 8.09 percent at
w98_in1 against 13.04 percent at w98_in0 (Ring oscillator).

The full build, `make libs`, characterises all eight cells at all twelve built corners, and
`signoff run signoff/serviceage.toml` passes every item on it but the four DVFS corners that
are not built yet, which stand on signoff/pending: SIGNOFF OPEN serviceage-full with liberty
336 of 340, logic 96 of 96, arcs 1932 of 1932, lock, rebuilt and both faults passing, on the
full build of commit 1b4db46. Before the _in1 corners the same build passed whole (SIGNOFF PASS
serviceage-full with arcs 1127 of 1127 at commit 286b32d). `signoff run signoff/counterparts.toml` passes on the same build. CI cannot build that on two cores
within its hour, because sa_mux2_1 and sa_a22oi_1 cost 330 to 370 and 180 to 200 CPU-s a
1.2 V corner. CI therefore runs `serviceage libs --aged-sample`, which builds every cell at
the fresh corners and at the two `full_corners` of `[aged_sample]` in
config/sky130/cells.toml (w98_in0 and w98_in1), the six cells of `[aged_sample]` (sa_inv_1,
sa_inv_4, sa_buf_1, sa_nand2_1, sa_nor3_1 and sa_ebufn_1) at the other four _in0 corners, and
nothing at the other four _in1 corners, and runs signoff with `-D build=sample`, whose file
signoff/serviceage_sample.toml gives those four corners no library. Every cell is built at
w98_in0 because the timed chain passes through sa_a22oi_1 and sa_mux2_1 and CI gates the timed
paths there (Timed paths). Every cell is built at w98_in1 too, because the hour on two cores
allows it: `bash .ci/run` held to two cores with every cell at w98_in1 characterised for
1971 s and built the sample in 2283 s, 2475 s to the end of its first signoff run (a clean clone
of commit 1b4db46 with an empty HOME, `taskset -c 6,7`, beside helper runs on the other six
cores; that run stopped at signoff, which then still gave the four left-out corners a library
path, and the configuration was split by build as above). The two cells that CI leaves out at
w95_in0 to w75_in0, and the four _in1 corners it leaves out whole, stand on signoff/pending
under serviceage-sample. The sample is fixed in the configuration and does not depend on the
commit.

A first look at w98 (`tools/first_look.py`, commit 158b065). With inputs low the pull-up pfets
are stressed (35.3 mV) and the nfets take 12 mV, so the rising outputs slow more than the
falling ones:

| cell | arc | slew, load | cell_rise aged / fresh | cell_fall aged / fresh |
|---|---|---|---|---|
| sa_inv_1 | A to Y | 0.1 ns, 0.5 fF | 1.0855 | 1.0292 |
| sa_inv_1 | A to Y | 1 ns, 5.83 fF | 1.0620 | 1.0355 |
| sa_inv_1 | A to Y | 5 ns, 181 fF | 1.1240 | 1.0209 |
| sa_nand2_1 | A to Y | 0.1 ns, 0.5 fF | 1.0927 | 1.0273 |
| sa_nand2_1 | A to Y | 1 ns, 5.63 fF | 1.0621 | 1.0342 |
| sa_nand2_1 | A to Y | 5 ns, 167 fF | 1.1207 | 1.0273 |
| sa_nand2_1 | B to Y | 0.1 ns, 0.5 fF | 1.1078 | 1.0258 |
| sa_nand2_1 | B to Y | 1 ns, 5.63 fF | 1.0637 | 1.0331 |
| sa_nand2_1 | B to Y | 5 ns, 167 fF | 1.1209 | 1.0299 |

The stressed devices are XMP0 of sa_inv_1 and XMPA and XMPB of sa_nand2_1. The falls slow too,
by 2 to 4 percent, because the complementary 12 mV weakens the nfets. At every aged corner the
largest output transition stays inside the 10 ns axis: 8.85 ns at w98 (sa_a22oi_1 rising from
B2), against 7.33 ns fresh.

samples/ holds sa_inv_1's Liberty at tt_025C_1v20 and at tt_025C_1v20_5y_w98_in0, copies of
build/samples, which `serviceage liberty` writes in every build. signoff's rebuilt check holds
them equal to the build.

The grid study runs at every aged corner too (Cells and corners).

## DVFS profiles

A profile of config/sky130/dvfs.toml steps between the two
corner supplies after fresh devices, and each step after the first starts a guard-band
point: the worst case right after a step down, the best case right after a step up. The stress
prefactor of each class is anchored at its Table I shift after five years at 1.2 V and scaled
to a step's supply by A(V) = A(1.2) * (V / 1.2)^m with m = 3, the `voltage_exponent` of
config/bti.toml. The reference on BTI under DVFS says only that a higher supply degrades more
(Section VI, Figure 11) and gives no law, so m is an input of the user's, as the exponent and
the recovery slope are, not a fact the project claims.

With the stated recovery slope of 0.1 per decade and reference time of 1 us, the share of a
released shift left, 1 - 0.1 log10(1 + t / 1 us), reaches zero 1e4 s after its release,
however long the shift was built. field_s4 therefore sits 20.7 mV below the five-year Table I
shift after ten seconds at 1.2 V, because the shift released at the step down keeps 30 percent
of itself. That is what the stated inputs give, not a claim about silicon.

The shifts at the start of each point of the row w98 with every input low, from `serviceage
dvfs`, equal the hand-worked values of tests/cases/dvfs/hand_points.csv to 0.01 mV (the
aggressive and complementary class in mV). df/f of equation (1), -dVt / (VDD - Vt), and its
alpha-power form, -alpha dVt / (VDD - Vt), are averaged over sa_inv_1's nfet and pfet, with the
Vt and alpha of their alpha-power fits at the step's supply (that Vt is a parameter of the fit,
and it rises with the supply). The ring's df/f is the 11-stage ring's ngspice period against
the fresh ring of the same supply:

| point | supply | kind | aggressive / complementary (mV) | equation (1) df/f | alpha form df/f | ring df/f |
|---|---|---|---|---|---|---|
| cycle_s2 | 1.2 V | worst | 17.553 / 5.967 | -2.70 % | -5.00 % | -6.52 % |
| cycle_s3 | 1.8 V | best | 7.109 / 2.417 | -0.50 % | -0.67 % | -0.75 % |
| cycle_s4 | 1.2 V | worst | 19.236 / 6.539 | -2.96 % | -5.48 % | -7.14 % |
| field_s2 | 1.8 V | best | 35.300 / 12.000 | -2.48 % | -3.32 % | -3.75 % |
| field_s3 | 1.2 V | worst | 40.246 / 13.681 | -6.19 % | -11.46 % | -14.84 % |
| field_s4 | 1.8 V | best | 14.563 / 4.951 | -1.02 % | -1.37 % | -1.54 % |

The cycle profile takes 1000 s at 1.8 V, 100 s at 1.2 V, 1000 s at 1.8 V and 100 s at 1.2 V;
the field profile five years at 1.2 V, then 1e5 s at 1.8 V, 10 s at 1.2 V and 1e5 s at 1.8 V.
cycle_s3 and field_s4 carry a recovering term (20 and 30 percent of the released shift left).
The locked guard-band corners are each profile's worst point with the greatest shift and its
best point with the least: tt_025C_1v20_dvfs_cycle_s4, tt_025C_1v80_dvfs_cycle_s3,
tt_025C_1v20_dvfs_field_s3 and tt_025C_1v80_dvfs_field_s4 (DVFS guard-band corners, below).

Plain equation (1) falls short of the ring's df/f by 2.4 times at 1.2 V and 1.5 times at
1.8 V. Most of the gap is the missing alpha: the alpha-power form comes within 1.3 times at
1.2 V and 1.1 times at 1.8 V, and what is left at 1.2 V is the slow ramps of the ring, where the
devices switch near their threshold (Derates). At every guard-band point the ring is run twice
more on the cell file of sa_inv_1, with gate sources at zero and at the point's shifts placed
by the hand class table, and the two df/f agree within 0.011 percent of df/f at all six points
(limit 10 percent). These figures come from `make libs` at commit ffd7ee9; `serviceage dvfs`
took 45 s of wall time on six cores for its 16 ring decks and the STA runs that set their
windows (the same code, on a copy of the full build of 23d2c51).

## DVFS guard-band corners

Each profile gives two corners: its worst point with the greatest shift and its best point
with the least, at the point's supply. `serviceage stress` places the point's two class shifts
by the same operating point as for the Table I corners, and every later stage runs there as at
a Table I corner, against the fresh corner of the point's own supply: characterisation on that
corner's axes, Liberty, derates with their sense and magnitude checks, the stress-class check
(held to the point's hand-worked shifts, not to Table I), the slew axis, the three-state
checks, the mapping with Yosys, the timed paths with the three ways of timing an aged path,
and at 1.2 V the ring.

| corner | supply | shifts, aggressive / complementary |
|---|---|---|
| tt_025C_1v20_dvfs_cycle_s4 | 1.2 V | 19.236 / 6.539 mV |
| tt_025C_1v80_dvfs_cycle_s3 | 1.8 V | 7.109 / 2.417 mV |
| tt_025C_1v20_dvfs_field_s3 | 1.2 V | 40.246 / 13.681 mV |
| tt_025C_1v80_dvfs_field_s4 | 1.8 V | 14.563 / 4.951 mV |

The guard-band of each profile per cell: the greatest written cell_rise and cell_fall derate
over the cell's arcs at the worst and the best corner, each against the fresh corner of its
own supply, beside the Table I corner of the same row and input level (w98_in0):

| cell | output edge | cycle worst (s4, 1.2 V) | cycle best (s3, 1.8 V) | field worst (s3, 1.2 V) | field best (s4, 1.8 V) | w98_in0 |
|---|---|---|---|---|---|---|
| sa_inv_1 | rise | 1.0974 | 1.0192 | 1.2221 | 1.0398 | 1.1908 |
| sa_inv_1 | fall | 1.0847 | 1.0143 | 1.1796 | 1.0296 | 1.1570 |
| sa_inv_4 | rise | 1.0974 | 1.0195 | 1.2220 | 1.0404 | 1.1907 |
| sa_inv_4 | fall | 1.0834 | 1.0150 | 1.1770 | 1.0312 | 1.1547 |
| sa_buf_1 | rise | 1.0424 | 1.0116 | 1.0891 | 1.0244 | 1.0781 |
| sa_buf_1 | fall | 1.0889 | 1.0199 | 1.2013 | 1.0414 | 1.1732 |
| sa_nand2_1 | rise | 1.0974 | 1.0204 | 1.2220 | 1.0422 | 1.1907 |
| sa_nand2_1 | fall | 1.0734 | 1.0185 | 1.1552 | 1.0386 | 1.1358 |
| sa_nor3_1 | rise | 1.1106 | 1.0236 | 1.2533 | 1.0490 | 1.2174 |
| sa_nor3_1 | fall | 1.0700 | 1.0167 | 1.1478 | 1.0345 | 1.1294 |
| sa_a22oi_1 | rise | 1.1081 | 1.0234 | 1.2474 | 1.0487 | 1.2124 |
| sa_a22oi_1 | fall | 1.0677 | 1.0179 | 1.1430 | 1.0369 | 1.1252 |
| sa_mux2_1 | rise | 1.0654 | 1.0163 | 1.1474 | 1.0338 | 1.1270 |
| sa_mux2_1 | fall | 1.1064 | 1.0187 | 1.2422 | 1.0390 | 1.2082 |
| sa_ebufn_1 | rise | 1.0668 | 1.0176 | 1.1501 | 1.0364 | 1.1294 |
| sa_ebufn_1 | fall | 1.0933 | 1.0205 | 1.2115 | 1.0424 | 1.1820 |

field's worst corner, a part aged five years and then run 1e5 s (28 hours) at 1.8 V before stepping
back to 1.2 V, is 2 to 4 points slower than the five-year Table I corner on every cell and edge:
the time at 1.8 V adds 4.9 mV to the stressed devices. Its best corner, ten seconds at 1.2 V
later and back at 1.8 V, is the fastest aged part of the profile, because the shift released
at the step down recovers to 30 percent and the 1.8 V headroom is larger. The cycle profile's
corners, after little more than half an hour, sit well inside the Table I corner.

The chain of the timed paths at each corner, ngspice against the three ways of timing it
(the aged Liberty, which is gated at 10 percent, the fresh Liberty of the same supply with the
corner's per-cell derates, and with one flat derate, the greatest written at the corner):

| corner | edge | ngspice | aged Liberty | per-cell derates | flat derate |
|---|---|---|---|---|---|
| cycle_s4, 1.2 V | rise / fall | 11.075 / 7.784 ns | -1.06 / -4.13 % | -0.62 / -1.73 % | +2.78 / +0.14 % (1.1106) |
| cycle_s3, 1.8 V | rise / fall | 2.646 / 2.256 ns | -0.42 / -2.20 % | +0.52 / -1.25 % | +1.11 / -0.73 % (1.0236) |
| field_s3, 1.2 V | rise / fall | 11.960 / 8.350 ns | -1.06 / -4.10 % | -0.19 / +0.84 % | +7.33 / +5.25 % (1.2533) |
| field_s4, 1.8 V | rise / fall | 2.668 / 2.275 ns | -0.43 / -2.23 % | +1.51 / -0.26 % | +2.71 / +0.82 % (1.0490) |

Every timed path and edge passes at the four corners (20 of 20 within 10 percent), every stress
file of sa_inv_1, sa_nand2_1 and sa_ebufn_1 there carries its hand class and its point's shift,
and the 1.8 V corners stay inside the shared 2 ns slew axis by 35 ps (field_s4, sa_a22oi_1
rising from B2 in 1.965 ns at its last load). The ring at the two 1.2 V corners slows by 7.14
and 14.84 percent. These figures come from `make libs` and `serviceage report` at commit
ffd7ee9 (its DVFS decks took 226 s of characterisation on six cores, run on a copy of the full
build of 23d2c51 with the same code); the chain's figures, and sa_ebufn_1's derates above, from
the full build of commit 7a2cbc5.

## Derates

Per-cell ageing derates replace one flat late derate. `serviceage derate` writes, for each aged
corner, build/derate/CORNER.csv with every cell, arc, output edge, side state and grid point,
and build/derate/CORNER.tcl with one `set_timing_derate -late -cell_delay` per cell and input
edge, for timing with serviceage__tt_025C_1v20 (doc/method.rst, Derates). The table gives each
cell's greatest cell_rise and cell_fall derate over its arcs, the disable arc of sa_ebufn_1
included, and in brackets the points left without a ratio because the fresh delay is not
positive or is below a tenth of the slew (`tools/derate_table.py` on the full build of commit
7a2cbc5):

| corner | sa_inv_1 | sa_inv_4 | sa_buf_1 | sa_nand2_1 | sa_nor3_1 | sa_a22oi_1 | sa_mux2_1 | sa_ebufn_1 |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v20_5y_w75_in0 | 1.174 / 1.304 (0) | 1.174 / 1.298 (5) | 1.151 / 1.155 (0) | 1.174 / 1.262 (0) | 1.199 / 1.248 (0) | 1.194 / 1.240 (0) | 1.133 / 1.185 (0) | 1.140 / 1.162 (0) |
| tt_025C_1v20_5y_w85_in0 | 1.181 / 1.266 (0) | 1.181 / 1.261 (5) | 1.132 / 1.162 (0) | 1.181 / 1.229 (0) | 1.206 / 1.217 (0) | 1.201 / 1.210 (0) | 1.132 / 1.194 (0) | 1.138 / 1.169 (0) |
| tt_025C_1v20_5y_w90_in0 | 1.185 / 1.240 (0) | 1.185 / 1.236 (5) | 1.119 / 1.166 (0) | 1.185 / 1.207 (0) | 1.210 / 1.197 (0) | 1.205 / 1.190 (0) | 1.132 / 1.199 (0) | 1.137 / 1.174 (0) |
| tt_025C_1v20_5y_w95_in0 | 1.188 / 1.199 (0) | 1.188 / 1.196 (5) | 1.099 / 1.169 (0) | 1.188 / 1.172 (0) | 1.214 / 1.164 (0) | 1.209 / 1.158 (0) | 1.129 / 1.203 (0) | 1.133 / 1.178 (0) |
| tt_025C_1v20_5y_w98_in0 | 1.191 / 1.157 (0) | 1.191 / 1.155 (5) | 1.078 / 1.173 (0) | 1.191 / 1.136 (0) | 1.217 / 1.129 (0) | 1.212 / 1.125 (0) | 1.127 / 1.208 (0) | 1.129 / 1.182 (0) |

Every written derate passes both of its checks, so each Tcl file carries both input edges of all
eight cells, 16 lines. Before this release the derate-sense check also held each derate within
a factor of 3 of the first order. The greatest fall derates of sa_inv_1, sa_inv_4, sa_nand2_1,
sa_nor3_1 and sa_a22oi_1 missed that band at every aged corner, so the Tcl left out their rising
input (25 edges, timed fresh, up to 30.4 percent optimistic for sa_inv_1 at w75). The band was
the wrong reference, not the tables (review rows A33 and T1). The disable arc of sa_ebufn_1 now
gives ratios under TE_B rising as well, because its tables pass the held-current check
(Three-state cell); before, its 330 points a corner had none.

The rising outputs age most at w98, as the pull-up pfets hold the stressed state with every input
low, except in sa_buf_1, sa_mux2_1 and sa_ebufn_1, whose output stage nfets are stressed
instead. Going from w98 to w75 the aggressive shift falls from 35.3 to 32.6 mV and the
complementary one rises from 12 to 22.8 mV, and the fall derates of the single-stage cells pass
their rise derates. sa_buf_1's rise derate grows from w98 to w75 because the output pfet that
drives the rising edge holds the complementary shift. The greatest fall ratios sit at the
slowest ramp and least load, where the fresh delay is near a tenth of the 10 ns ramp. At 1.2 V
Vtn + |Vtp| exceeds VDD, so on such a ramp the output moves only once the input has crossed the
nfet's threshold, and the nfets' shift moves that crossing. There the derates run up to 4.41
times the first order, alpha * dVt / (VDD - Vt) of the driving network (sa_inv_1's cell_fall at
w75), which the sense check prints beside each verdict and does not gate. The least is 0.71
times (sa_ebufn_1's disable from 0 at w98).

| check | result (`serviceage libs` on the full build of commit 7a2cbc5; the faults as noted) |
|---|---|
| derate sense: derate minus 1 has the sign of the shift on the driving network | 190 of 190 pass at the five aged corners |
| derate magnitude: every written derate simulated again at its own point and side state, with gate sources placed by the check at the stress file's shifts, within 10 percent of derate minus 1 | 190 of 190 pass, from -0.61 percent (sa_ebufn_1's disable from 0 at w98) to +0.09 percent (the same at w75) |
| derate magnitude at w98 with the shifts of the hand class table and Table I: the greatest cell_rise and cell_fall of sa_inv_1, sa_nand2_1 and sa_ebufn_1 | 6 of 6 pass, from -0.01 to +0.03 percent |
| stress classes: the stress files of sa_inv_1, sa_nand2_1 and sa_ebufn_1 against the hand class table and Table I | 15 of 15 pass |
| OpenSTA derate test (tests/test_sta_derate.py): two sa_inv_1 and sa_ebufn_1 with the w98 file, each stage against its fresh delay times the ratio that the CSV gives for its input edge, mapped by hand | all stages within 2e-5, both edges of the input, no warning (`pytest` on the full build of commit 7a2cbc5) |
| fault flip_pmos_shift (the pfet shift's sign flipped in the aged-netlist writer) | caught by the derate-sense check in `signoff run signoff/serviceage.toml` on the full build of ec77f7b: sa_inv_1's greatest cell_rise derate minus 1 becomes -0.0559 against XMP0's +35.3 mV. The derate-magnitude check catches it too, at -181.35 percent (the fault's build and both checks run by hand on a copy of the working tree of 0901c6b) |
| fault double_shift (every shift applied twice) | caught by the derate-magnitude check in the same signoff run; by hand as above, +133.47 percent on cell_rise and +103.94 percent on cell_fall, while the derate-sense check passes it |

Both faults remake only sa_inv_1 at w98 and judge only that cell and corner, taking the rest
from the build: 34 s for the two within the whole signoff run above.

## Synthesis with Yosys

`serviceage synth` maps a small design onto every written library and checks what comes out.
synth/design.v is an adder and comparator behind a 2:1 select, whose 3-bit result also drives a
bus through a three-state buffer. It has 8 input bits, so every input vector can be simulated.
synth/map.tcl maps it onto one library with `read_verilog`, `proc`, `tribuf`, `synth`, a
techmap of each `$_TBUF_` onto sa_ebufn_1 with an inverter on TE_B, `abc -liberty` and
`stat -liberty`. `tribuf` must come before any optimisation, because `synth` otherwise folds
`enable ? result : 'z` into `result`.

A library passes when all of these hold:

* every table has the size of its lu_table_template, and the library holds a buffer cell, both
  of which ABC needs (doc/method.rst, Templates and mapping);
* every cell of the mapped netlist is a cell of the library;
* Yosys proves the mapped netlist equal to the RTL, with each three-state buffer split into its
  data and its enable, so the enable polarity is proved as well as the logic;
* Icarus Verilog finds every output equal on all 256 input vectors, with high impedance
  compared as a value of its own.

A library that fails gives one line naming it and the reason, and the stage fails. The results
go to build/synth/CORNER.txt, and the netlist, cell models and logs to build/synth/CORNER/. Each
Yosys call gets its own short TMPDIR under /tmp, because yosys-abc hangs under a long TMPDIR
when TERM is unset.

`serviceage synth` in `make libs` on the full build of commit 286b32d gives:

| corner | sa_inv_1 | sa_nand2_1 | sa_nor3_1 | sa_a22oi_1 | sa_ebufn_1 | area (um2) | proof | simulation |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 19 | 31 | 2 | 2 | 3 | 242.7328 | proven, 13 of 13 equiv cells | 256 of 256 vectors equal |
| tt_025C_1v20 | 19 | 31 | 2 | 2 | 3 | 242.7328 | proven, 13 of 13 equiv cells | 256 of 256 vectors equal |
| tt_025C_1v20_5y_w75_in0 | 19 | 31 | 2 | 2 | 3 | 242.7328 | proven, 13 of 13 equiv cells | 256 of 256 vectors equal |
| tt_025C_1v20_5y_w85_in0 | 19 | 31 | 2 | 2 | 3 | 242.7328 | proven, 13 of 13 equiv cells | 256 of 256 vectors equal |
| tt_025C_1v20_5y_w90_in0 | 19 | 31 | 2 | 2 | 3 | 242.7328 | proven, 13 of 13 equiv cells | 256 of 256 vectors equal |
| tt_025C_1v20_5y_w95_in0 | 19 | 31 | 2 | 2 | 3 | 242.7328 | proven, 13 of 13 equiv cells | 256 of 256 vectors equal |
| tt_025C_1v20_5y_w98_in0 | 19 | 31 | 2 | 2 | 3 | 242.7328 | proven, 13 of 13 equiv cells | 256 of 256 vectors equal |

ABC picks the same 57 cells at every corner. It places no sa_buf_1, sa_inv_4 or sa_mux2_1 in
this design, but without sa_buf_1 the same libraries stop ABC (Yosys ends with `ABC failed with
status B`), so the stage refuses them first. The libraries that commit 5ef8c80 wrote itself,
under one template, stop ABC on its assertion at every corner.

## Timed paths

`serviceage paths` times three small netlists of our cells with OpenSTA and with ngspice, and
gates the two against each other at every corner where all their cells are built. Each path is
a structural Verilog file in sta/paths/. config/sky130/paths.toml gives its input slew (0.1 ns), its
output load (5 fF) and, for every net between cells, the layer, length and number of pi
segments of its wire.

| path | cells, input first | wires |
|---|---|---|
| chain | sa_inv_1, sa_buf_1, sa_nand2_1 (A, B = 1), sa_nor3_1 (C, A = B = 0), sa_a22oi_1 (B1, B2 = 1, A1 = 1, A2 = 0), sa_mux2_1 (S, A0 = 0, A1 = 1), sa_mux2_1 (S, A0 = 1, A1 = 0), sa_inv_4, sa_ebufn_1 (A, TE_B = 0) | 20 to 1000 um of met1 and met2, with 1000 um of met1 after sa_inv_4 |
| enable | sa_ebufn_1 (TE_B falling, A = 1), sa_inv_1, sa_inv_1 | 50 to 200 um of met1 and met2 |
| ring | the 11 sa_inv_1 of the ring oscillator, cut open | 20 um of met1 on every net |

The stage writes build/paths/NAME.spef for each path, with the width, resistance and
capacitance of met1 and met2 read from the kit's nominal tech LEF. At each corner it then:

* times every input edge with OpenSTA from build/lib/serviceage__CORNER.lib and the SPEF,
  writes SDF, and times the path again from that SDF, which must give the same arrival within
  1 ps;
* simulates the path in ngspice on the corner's build netlists, with the wires read back from
  the SPEF, from the input's 50 percent point to the output's (doc/method.rst, Timed paths);
* writes build/paths/CORNER.csv, one row a path and input edge, and each pin's ngspice arrival
  and transition to build/paths/CORNER/NAME.nodes.csv.

A path, edge and corner passes when the STA arrival is within 10 percent of the ngspice delay,
the error being (STA - ngspice) / ngspice. A miss fails the stage, as does any run that cannot
be read. The enable path times only a falling TE_B, because a disable releases Z, which then
keeps its level. The three-state disable check judges the disable (Three-state cell). CI builds
every cell at w98 (Aged corners), so it gates the paths at the two fresh corners and w98. The
full build gates all seven corners.

The table comes from `serviceage paths` in `serviceage libs` on the full build of commit
7a2cbc5 (`tools/paths_table.py`). Arrivals and delays are in ns.

| path | edge | corner | STA arrival | SDF arrival | ngspice delay | error |
|---|---|---|---|---|---|---|
| chain | rise to rise | tt_025C_1v80 | 2.6151 | 2.6151 | 2.6257 | -0.41 % |
| chain | fall to fall | tt_025C_1v80 | 2.1898 | 2.1898 | 2.2386 | -2.18 % |
| enable | fall to rise | tt_025C_1v80 | 0.7173 | 0.7173 | 0.7052 | +1.71 % |
| ring | rise to fall | tt_025C_1v80 | 0.4697 | 0.4697 | 0.4800 | -2.13 % |
| ring | fall to rise | tt_025C_1v80 | 0.5156 | 0.5156 | 0.5247 | -1.75 % |
| chain | rise to rise | tt_025C_1v20 | 10.2550 | 10.2550 | 10.3656 | -1.07 % |
| chain | fall to fall | tt_025C_1v20 | 7.0251 | 7.0251 | 7.3273 | -4.12 % |
| enable | fall to rise | tt_025C_1v20 | 2.8507 | 2.8507 | 2.7933 | +2.05 % |
| ring | rise to fall | tt_025C_1v20 | 1.4218 | 1.4218 | 1.4942 | -4.84 % |
| ring | fall to rise | tt_025C_1v20 | 1.5811 | 1.5811 | 1.6536 | -4.39 % |
| chain | rise to rise | tt_025C_1v20_5y_w98_in0 | 11.6166 | 11.6166 | 11.7396 | -1.05 % |
| chain | fall to fall | tt_025C_1v20_5y_w98_in0 | 7.8719 | 7.8719 | 8.2097 | -4.11 % |
| enable | fall to rise | tt_025C_1v20_5y_w98_in0 | 3.1062 | 3.1062 | 3.0440 | +2.04 % |
| ring | rise to fall | tt_025C_1v20_5y_w98_in0 | 1.6302 | 1.6302 | 1.7040 | -4.33 % |
| ring | fall to rise | tt_025C_1v20_5y_w98_in0 | 1.8281 | 1.8281 | 1.9015 | -3.86 % |
| chain | rise to rise | tt_025C_1v20_5y_w95_in0 | 11.6976 | 11.6976 | 11.8232 | -1.06 % |
| chain | fall to fall | tt_025C_1v20_5y_w95_in0 | 7.9099 | 7.9099 | 8.2521 | -4.15 % |
| enable | fall to rise | tt_025C_1v20_5y_w95_in0 | 3.1481 | 3.1481 | 3.0842 | +2.07 % |
| ring | rise to fall | tt_025C_1v20_5y_w95_in0 | 1.6314 | 1.6314 | 1.7076 | -4.46 % |
| ring | fall to rise | tt_025C_1v20_5y_w95_in0 | 1.8280 | 1.8280 | 1.9037 | -3.98 % |
| chain | rise to rise | tt_025C_1v20_5y_w90_in0 | 11.7774 | 11.7774 | 11.9054 | -1.07 % |
| chain | fall to fall | tt_025C_1v20_5y_w90_in0 | 7.9475 | 7.9475 | 8.2939 | -4.18 % |
| enable | fall to rise | tt_025C_1v20_5y_w90_in0 | 3.1897 | 3.1897 | 3.1240 | +2.10 % |
| ring | rise to fall | tt_025C_1v20_5y_w90_in0 | 1.6326 | 1.6326 | 1.7110 | -4.58 % |
| ring | fall to rise | tt_025C_1v20_5y_w90_in0 | 1.8278 | 1.8278 | 1.9058 | -4.09 % |
| chain | rise to rise | tt_025C_1v20_5y_w85_in0 | 11.8196 | 11.8196 | 11.9492 | -1.08 % |
| chain | fall to fall | tt_025C_1v20_5y_w85_in0 | 7.9658 | 7.9658 | 8.3148 | -4.20 % |
| enable | fall to rise | tt_025C_1v20_5y_w85_in0 | 3.2158 | 3.2158 | 3.1490 | +2.12 % |
| ring | rise to fall | tt_025C_1v20_5y_w85_in0 | 1.6315 | 1.6315 | 1.7115 | -4.67 % |
| ring | fall to rise | tt_025C_1v20_5y_w85_in0 | 1.8255 | 1.8255 | 1.9051 | -4.18 % |
| chain | rise to rise | tt_025C_1v20_5y_w75_in0 | 11.8764 | 11.8764 | 12.0083 | -1.10 % |
| chain | fall to fall | tt_025C_1v20_5y_w75_in0 | 7.9894 | 7.9894 | 8.3419 | -4.23 % |
| enable | fall to rise | tt_025C_1v20_5y_w75_in0 | 3.2545 | 3.2545 | 3.1858 | +2.15 % |
| ring | rise to fall | tt_025C_1v20_5y_w75_in0 | 1.6287 | 1.6287 | 1.7110 | -4.81 % |
| ring | fall to rise | tt_025C_1v20_5y_w75_in0 | 1.8207 | 1.8207 | 1.9025 | -4.30 % |

Every path, edge and corner is within 10 percent of ngspice, and every SDF arrival equals the
SPEF one within 1 ps. The largest error is -4.84 percent, the ring's rising input at
tt_025C_1v20. OpenSTA reads every SPEF and SDF with no warning. Two faults of OpenSTA's SDF
round trip had to be met first (review row A48). `write_sdf` writes the two halves of
sa_mux2_1's select as two `IOPATH S X` entries, and `read_sdf` gives the last to both unless
each carries its `COND`, so the Liberty writer gives each half an `sdf_cond` from its side
state. And `write_sdf` writes sa_ebufn_1's enable with two values, which `read_sdf` does not
take for a three-state arc, so the stage rewrites those entries in the six-value form before
the SDF run. The SDF files that the stage keeps are `write_sdf`'s with those entries rewritten.

The chain ties sa_a22oi_1's A1 high and A2 low, the slowest side state of B1, which its tables
hold. With both low, as first written, that stage read 45 percent slow in OpenSTA at w98,
while sa_nand2_1 and sa_nor3_1 ran the other way.

At each aged corner every path is also timed with the fresh 1.2 V library and the corner's
derate Tcl, and with the fresh 1.2 V library and one flat late derate on every cell, the
greatest derate that the corner's Tcl writes. These two are reported beside the aged library,
which alone is gated (same run, build/paths/ways_CORNER.csv; in brackets the error against
ngspice and, last, the flat derate):

| path | edge | corner | ngspice | aged Liberty | fresh Liberty and derate Tcl | fresh Liberty and flat derate |
|---|---|---|---|---|---|---|
| chain | rise | tt_025C_1v20_5y_w98_in0 | 11.7396 | 11.6166 (-1.05 %) | 11.7061 (-0.29 %) | 12.4703 (+6.22 %, 1.2174) |
| chain | fall | tt_025C_1v20_5y_w98_in0 | 8.2097 | 7.8719 (-4.11 %) | 8.2292 (+0.24 %) | 8.5385 (+4.00 %, 1.2174) |
| enable | fall | tt_025C_1v20_5y_w98_in0 | 3.0440 | 3.1062 (+2.04 %) | 3.3540 (+10.18 %) | 3.4698 (+13.99 %, 1.2174) |
| ring | rise | tt_025C_1v20_5y_w98_in0 | 1.7040 | 1.6302 (-4.33 %) | 1.6703 (-1.98 %) | 1.7308 (+1.57 %, 1.2174) |
| ring | fall | tt_025C_1v20_5y_w98_in0 | 1.9015 | 1.8281 (-3.86 %) | 1.8636 (-1.99 %) | 1.9246 (+1.22 %, 1.2174) |
| chain | rise | tt_025C_1v20_5y_w95_in0 | 11.8232 | 11.6976 (-1.06 %) | 11.7696 (-0.45 %) | 12.4349 (+5.17 %, 1.2139) |
| chain | fall | tt_025C_1v20_5y_w95_in0 | 8.2521 | 7.9099 (-4.15 %) | 8.2941 (+0.51 %) | 8.5143 (+3.18 %, 1.2139) |
| enable | fall | tt_025C_1v20_5y_w95_in0 | 3.0842 | 3.1481 (+2.07 %) | 3.3782 (+9.53 %) | 3.4599 (+12.19 %, 1.2139) |
| ring | rise | tt_025C_1v20_5y_w95_in0 | 1.7076 | 1.6314 (-4.46 %) | 1.6963 (-0.66 %) | 1.7259 (+1.07 %, 1.2139) |
| ring | fall | tt_025C_1v20_5y_w95_in0 | 1.9037 | 1.8280 (-3.98 %) | 1.8842 (-1.03 %) | 1.9192 (+0.81 %, 1.2139) |
| chain | rise | tt_025C_1v20_5y_w90_in0 | 11.9054 | 11.7774 (-1.07 %) | 11.8311 (-0.62 %) | 12.7009 (+6.68 %, 1.2400) |
| chain | fall | tt_025C_1v20_5y_w90_in0 | 8.2939 | 7.9475 (-4.18 %) | 8.3564 (+0.75 %) | 8.6960 (+4.85 %, 1.2400) |
| enable | fall | tt_025C_1v20_5y_w90_in0 | 3.1240 | 3.1897 (+2.10 %) | 3.4015 (+8.88 %) | 3.5343 (+13.13 %, 1.2400) |
| ring | rise | tt_025C_1v20_5y_w90_in0 | 1.7110 | 1.6326 (-4.58 %) | 1.7215 (+0.61 %) | 1.7629 (+3.04 %, 1.2400) |
| ring | fall | tt_025C_1v20_5y_w90_in0 | 1.9058 | 1.8278 (-4.09 %) | 1.9040 (-0.10 %) | 1.9604 (+2.86 %, 1.2400) |
| chain | rise | tt_025C_1v20_5y_w85_in0 | 11.9492 | 11.8196 (-1.08 %) | 11.8684 (-0.68 %) | 12.9646 (+8.50 %, 1.2659) |
| chain | fall | tt_025C_1v20_5y_w85_in0 | 8.3148 | 7.9658 (-4.20 %) | 8.3878 (+0.88 %) | 8.8761 (+6.75 %, 1.2659) |
| enable | fall | tt_025C_1v20_5y_w85_in0 | 3.1490 | 3.2158 (+2.12 %) | 3.4128 (+8.38 %) | 3.6080 (+14.58 %, 1.2659) |
| ring | rise | tt_025C_1v20_5y_w85_in0 | 1.7115 | 1.6315 (-4.67 %) | 1.7361 (+1.44 %) | 1.7997 (+5.16 %, 1.2659) |
| ring | fall | tt_025C_1v20_5y_w85_in0 | 1.9051 | 1.8255 (-4.18 %) | 1.9148 (+0.51 %) | 2.0013 (+5.05 %, 1.2659) |
| chain | rise | tt_025C_1v20_5y_w75_in0 | 12.0083 | 11.8764 (-1.10 %) | 11.9448 (-0.53 %) | 13.3534 (+11.20 %, 1.3040) |
| chain | fall | tt_025C_1v20_5y_w75_in0 | 8.3419 | 7.9894 (-4.23 %) | 8.4281 (+1.03 %) | 9.1418 (+9.59 %, 1.3040) |
| enable | fall | tt_025C_1v20_5y_w75_in0 | 3.1858 | 3.2545 (+2.15 %) | 3.4268 (+7.57 %) | 3.7166 (+16.66 %, 1.3040) |
| ring | rise | tt_025C_1v20_5y_w75_in0 | 1.7110 | 1.6287 (-4.81 %) | 1.7568 (+2.68 %) | 1.8539 (+8.36 %, 1.3040) |
| ring | fall | tt_025C_1v20_5y_w75_in0 | 1.9025 | 1.8207 (-4.30 %) | 1.9294 (+1.41 %) | 2.0616 (+8.36 %, 1.3040) |

The per-cell derates time the chain and the ring within 2.7 percent of ngspice at every aged
corner, as close as the aged library. They time the enable path 7.6 to 10.2 percent slow,
because OpenSTA applies one derate per cell and input edge, and under TE_B falling sa_ebufn_1
takes the greater of its A arc's fall and its enable ratios. The flat derate, which covers every
cell, is pessimistic everywhere: up to 11.2 percent on the chain and 16.7 percent on the enable
path at w75, where sa_inv_1's cell_fall sets it at 1.304.

The 21 decks of a full build cost about 219 CPU-s with the runner's one thread a run: 19 to 22
s for the chain, 7.5 to 11 s for the ring and 1.2 to 1.6 s for the enable path a corner
(`serviceage paths --jobs 3`, working tree of ec77f7b). ngspice peaked at 81 MB.

## Kit comparison

Our fresh tables at tt_025C_1v80 are compared with the kit's by signoff's reference check
(signoff/counterparts.toml), which gates the median error pooled over all cells at 25 percent.
Because a cell with few entries could miss unseen in a pooled median, `serviceage check
kit-median` gates each cell's median at 25 percent too, from signoff's
models/reference.tt_025C_1v80.csv. The error of an entry is |ours / kit - 1|. The signed
columns give the median of ours / kit - 1 over each kind of table, so a negative figure is a
faster edge or a sharper transition than the kit's.

| hd cell | our cell | entries | median error | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| inv_1 | sa_inv_1 | 440 | 12.26 % | +21.14 % | -14.38 % | +4.08 % | -6.29 % |
| inv_4 | sa_inv_4 | 560 | 6.29 % | -0.64 % | -8.69 % | -4.82 % | -9.18 % |
| buf_1 | sa_buf_1 | 440 | 10.00 % | -10.04 % | -1.77 % | +1.46 % | -11.85 % |
| nand2_1 | sa_nand2_1 | 880 | 7.28 % | +10.69 % | -6.24 % | +1.84 % | -1.27 % |
| nor3_1 | sa_nor3_1 | 1320 | 11.20 % | -1.30 % | -16.56 % | -6.28 % | -12.29 % |
| a22oi_1 | sa_a22oi_1 | 1760 | 10.29 % | -4.69 % | -17.86 % | -13.97 % | -7.77 % |
| mux2_1 | sa_mux2_1 | 1920 | 17.27 % | -15.27 % | -21.38 % | +0.09 % | -17.43 % |
| pooled | | 7320 | 11.85 % (reference check PASS) | | | | |

These come from `signoff run signoff/counterparts.toml` and `serviceage check kit-median` in
`bash .ci/run` at commit ec77f7b and on the full build of the same commit, which agree, with
each table holding the greatest transition over the side states (review row A21); sa_inv_4's
row and the pooled figure come from the full build of commit 99574c6, whose axis took a load. Every cell
passes the 25 percent bound. Our goal of 10 percent a cell is
met by sa_inv_4, sa_nand2_1 and sa_buf_1 (9.998 percent).

sa_buf_1's sizes were chosen on the same medians, from twelve candidate netlists run at
tt_025C_1v80 by a scratch script on the comparison of `tools/diffusion_study.py` (working tree
of 6cc1fb3, not committed). With both stages at the kit's buf_1 sizes (nfet 0.52, pfet hvt
0.79) the inner node, which has no junction capacitance, switched early. The cell_rise and
fall_transition came out 16 and 15 percent fast, for a median of 12.1 percent. The output
stage keeps the kit's sizes, and the first stage is nfet 0.42, pfet hvt 0.64.

What holds the others there shows in the signed columns. Every cell's falls are faster than the
kit's, by 6 to 21 percent, except sa_buf_1's cell_fall (-1.8 percent), which waits on the
smaller first stage. Our netlists give each device only W and L, so the drains and
sources carry no junction capacitance, while the kit's tables come from laid-out cells. With
drain and source areas of a 0.26 um strip beside each gate, `tools/diffusion_study.py` (commit
71af8bc) moves the medians as follows. The study takes the median over our grid points inside
the kit's axes, so its figures differ a little from signoff's columns above.

| cell | netlist | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sa_inv_4 | W and L only | -1.7 % | -12.7 % | -6.9 % | -9.3 % |
| sa_inv_4 | with diffusion | +3.9 % | +0.1 % | +1.5 % | +0.7 % |
| sa_inv_1 | W and L only | +21.1 % | -14.4 % | +4.1 % | -6.3 % |
| sa_inv_1 | with diffusion | +23.8 % | -9.6 % | +8.5 % | -2.8 % |

So the missing diffusion explains the fast falls, and it would bring sa_inv_4 within 4 percent
on every table. sa_inv_1's rise is 21 percent slow with or without it, and nand2_1, which has
the same pull-up device, is 11 percent slow on its rise. That points at the pfet_01v8_hvt of
the models we simulate against the one the kit's tables were made with, which we cannot
check from the kit. The mux's internal node has four drains on it and no junction
capacitance, which fits its -21 percent falls; the study was not run on it, because it
compares single-input cells only. Diffusion areas are not added to the cells, because the
gate-source wrapper of the aged netlists passes only W and L (review row A16).

## Ring oscillator

`serviceage ring` closes the ring path of config/sky130/paths.toml on itself. The 11 sa_inv_1 each
drive the path's 20 um met1 wire, read back from build/paths/ring.spef, and the wire on the
output net runs from u11's Y to u1's A in place of the path's output load. The ring runs at
1.2 V on the fresh netlist and on the netlist of each aged corner, started from an `.ic` with
the stage outputs alternately at VDD and 0. The period is the mean over rising crossings 5 to
15 of u1's input at VDD / 2, (t15 - t5) / 10. The run stops after 17 of the corner's STA
periods plus 25 percent, and a run with fewer than 15 rising crossings fails the stage.

For each aged corner we report:

* df/f = (f_aged - f_fresh) / f_fresh, negative for a slower ring;
* dVt, the mean of the two devices' shifts in build/stress/CORNER/sa_inv_1.csv, and Vt and
  alpha, the means of their alpha-power fits at 1.2 V in build/vt/fits.json;
* the first-order slow-downs dVt / (VDD - Vt) and alpha * dVt / (VDD - Vt), and the gap
  -df/f over the alpha form, which are reported and not gated;
* the STA period, OpenSTA's arrival of a rising input at the output plus that of a falling
  input, on the cut-open path with the corner's library and the SPEF;
* the STA df/f, from the ratio of OpenSTA's aged and fresh periods.

In the loop the last wire is loaded by u1's A pin, so the ring's STA run sets the output load
to the A pin capacitance of sa_inv_1 in the corner's library (1.814 fF fresh, 1.790 fF at w98).
The load_pf of config/sky130/paths.toml is left as it is for the timed paths. The STA period must be
within 10 percent of the ngspice period at every corner, and a miss fails the stage.

`serviceage ring` in `make libs` on the full build of commit 286b32d gives, with Vt = 0.7442 V
and alpha = 1.723:

| corner | period (ns) | df/f | dVt (mV) | dVt / (VDD - Vt) | alpha * dVt / (VDD - Vt) | gap | STA period (ns) | STA error | STA df/f |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v20 | 3.0523 | | | | | | 2.8975 | -5.07 % | |
| tt_025C_1v20_5y_w98_in0 | 3.5098 | -13.03 % | 23.65 | 5.19 % | 8.94 % | 1.46 | 3.3347 | -4.99 % | -13.11 % |
| tt_025C_1v20_5y_w95_in0 | 3.5161 | -13.19 % | 24.95 | 5.47 % | 9.43 % | 1.40 | 3.3360 | -5.12 % | -13.14 % |
| tt_025C_1v20_5y_w90_in0 | 3.5221 | -13.34 % | 26.20 | 5.75 % | 9.91 % | 1.35 | 3.3370 | -5.25 % | -13.17 % |
| tt_025C_1v20_5y_w85_in0 | 3.5222 | -13.34 % | 26.85 | 5.89 % | 10.15 % | 1.31 | 3.3340 | -5.34 % | -13.09 % |
| tt_025C_1v20_5y_w75_in0 | 3.5196 | -13.28 % | 27.70 | 6.08 % | 10.47 % | 1.27 | 3.3268 | -5.48 % | -12.91 % |

The ring slows by 13 percent at every aged corner, 2.2 to 2.5 times dVt / (VDD - Vt) and 1.3
to 1.5 times the alpha form. The mean shift follows the ring poorly. From w98 to w75 it grows
by 4 mV while df/f moves by a quarter of a point, as the aggressive shift on the
pfet_01v8_hvt falls from 35.3 to 32.6 mV and the complementary shift on the nfet rises from
12.0 to 22.8 mV. The pfet's fitted 1.2 V threshold is 0.780 V and the nfet's 0.708 V, so the
mean Vt hides the pfet's smaller headroom as well. OpenSTA is 5 to 5.5 percent fast at every
corner, so its df/f follows ngspice's within 0.4 points. Part of that is the cut-open path's
first stage, which OpenSTA times from the path's 0.1 ns input slew, while in the ring it sees
its neighbour's output edge.

The STA comparison alone would pass a ring that ran the wrong netlist. A deck that included the
fresh netlist at w98 gives df/f 0 and a period 9.25 percent from OpenSTA's aged period, inside
the bound. The w98 ring is therefore run twice more on cells/sky130/sa_inv_1.spice with a DC source in
series with each gate, placed by the stage as the derate-magnitude check places them: once at
zero and once at the Table I shifts of the hand class table (12.0 mV on XMN0, 35.3 mV on XMP0).
The df/f of that pair must agree with the reported w98 df/f within 10 percent of the hand
df/f, and a miss fails the stage. The same run gives:

| corner | df/f reported | df/f hand | error |
|---|---|---|---|
| tt_025C_1v20_5y_w98_in0 | -13.035 % | -13.035 % | +0.00 % |

tests/test_ring.py plants the fresh netlist at every corner in a copy of serviceage/ring.py and
runs it on recorded measures of the ring (`serviceage ring --jobs 3`, working tree of ec77f7b,
whose figures equal those above). The STA comparison passes it and the hand check fails it at
+100 percent. That run took eight ngspice decks at a fixed 1 ps step, 167 s of CPU in all (24 s
for the longest, 41 MB peak), and 70 s of wall time on 3 jobs with the OpenSTA runs.

## Report

`serviceage report` collects what the build and signoff have written into
build/report/report.md, with its figures as PNG files in build/report/. It holds:

* histograms of the error of every table against ngspice, per corner and arc class
  (cell_rise, cell_fall, rise_transition, fall_transition, three_state_enable and
  three_state_disable), from the delay and slew items of signoff's arcs check in
  build/signoff/serviceage-full/report.json (serviceage-sample in CI);
* for the disable, which signoff does not simulate, the points that `serviceage check
  three-state` judges, which it writes to build/three_state/CORNER.csv;
* histograms of our fresh tables against the kit's per cell, from signoff's
  models/reference.tt_025C_1v80.csv;
* the worst shift-proof row of each device, method and Vds;
* the greatest derate of each cell, corner and delay table, with the first order
  alpha * dVt / (VDD - Vt) of its driving network;
* the ring oscillator (build/ring/ring.csv and hand.csv);
* the timed paths (build/paths/CORNER.csv) and the three ways of timing an aged path
  (build/paths/ways_CORNER.csv).

signoff's arcs check accepts a table anywhere within its bound of the range of ngspice values
over the sensitising states, so the error of an item is taken against the nearer end of that
range, and an item inside it counts as zero. Every histogram must hold exactly the items read.

The report reads signoff's output, so it is not a stage of `serviceage libs`. `make test` runs
it after signoff. On the full build it is run by hand:

```
make libs
signoff run signoff/serviceage.toml
signoff run signoff/counterparts.toml
make report
```

A missing file or report section, or a line that cannot be read, stops the report with one
line that names it, and no part is skipped. doc/report.md, with its figures in doc/report/, is
the committed copy of one full build's report, written by `serviceage report --doc
doc/report.md`; it names the commit of the build that made it.

## Budgets

Figures on this 8-core machine. Each row names the command and the commit that made it. Each
deck runs one ngspice thread, and its CPU time, wall time and peak memory are measured by
`wait4` on the ngspice process and stored with its tables (build/tables/CORNER/CELL.json). CI
times are the stage times that `bash .ci/run` printed in a clean clone with an empty HOME.

The cost of every deck was measured before and after each point came to stop at its last
measured crossing (review row A17), in one run side by side: the decks of the rule before and
of the rule now, five at a time on six cores, on the working tree of a30847d (681 s wall).
CPU is from `wait4` on each deck.

| cell | transients at 1.8 / 1.2 V | CPU a deck at 1.8 / 1.2 V, before → now | a transient at 1.8 / 1.2 V, before → now | ngspice peak at 1.8 / 1.2 V, before → now |
|---|---|---|---|---|
| sa_inv_1 | 264 / 330 | 4.9 → 2.8 / 5.9 → 2.8 s | 18.7 → 10.7 / 17.8 → 8.4 ms | 23.4 → 24.7 / 24.0 → 25.5 MB |
| sa_inv_4 | 312 / 390 | 13.9 → 5.7 / 17.7 → 7.4 s | 44.5 → 18.3 / 45.3 → 19.1 ms | 27.4 → 29.3 / 28.1 → 30.2 MB |
| sa_buf_1 | 264 / 330 | 14.0 → 5.5 / 21.1 → 5.3 s | 53.2 → 20.8 / 63.9 → 15.9 ms | 24.5 → 26.2 / 25.4 → 27.0 MB |
| sa_nand2_1 | 528 / 660 | 15.0 → 6.5 / 18.2 → 7.9 s | 28.4 → 12.4 / 27.6 → 12.0 ms | 26.6 → 30.1 / 27.9 → 32.0 MB |
| sa_nor3_1 | 792 / 990 | 27.4 → 11.3 / 34.4 → 14.9 s | 34.6 → 14.2 / 34.8 → 15.0 ms | 30.2 → 35.3 / 32.2 → 38.6 MB |
| sa_a22oi_1 | 3168 / 3960 | 129.0 → 52.9 / 196.1 → 80.7 s | 40.7 → 16.7 / 49.5 → 20.4 ms | 52.7 → 74.0 / 60.0 → 86.4 MB |
| sa_mux2_1 | 1728 / 2160 | 207.2 → 74.5 / 365.7 → 97.4 s | 119.9 → 43.1 / 169.3 → 45.1 ms | 42.7 → 53.8 / 47.8 → 60.1 MB |
| sa_ebufn_1 | 558 / 696 | 77.5 → 39.5 / 131.5 → 55.0 s | 138.9 → 70.9 / 188.9 → 79.0 ms | 31.8 → 35.3 / 33.5 → 37.9 MB |
| all eight | | 489.0 → 198.8 / 790.5 → 271.5 s | | |

At w98_in0 the same run gave 193.8 → 81.1, 383.5 → 105.9 and 132.6 → 54.3 CPU-s for
sa_a22oi_1, sa_mux2_1 and sa_ebufn_1. The cost of a transient against sa_a22oi_1's in the same
run:

| ratio to sa_a22oi_1 | 1.8 V | 1.2 V | w98_in0 |
|---|---|---|---|
| sa_mux2_1, before → now | 2.94 → 2.58 | 3.42 → 2.21 | 3.63 → 2.39 |
| sa_ebufn_1, before → now | 3.41 → 4.24 | 3.82 → 3.87 | 3.89 → 3.81 |

Neither reaches the 1.5 times asked for, because the stop cut sa_a22oi_1 by 2.4 times too; the
measured reason and the routes that were tried are review row A17. Against sa_a22oi_1's cost
before the change, sa_mux2_1 stands at 1.06 and 0.91 and sa_ebufn_1 at 1.74 and 1.60 at 1.8 and
1.2 V. No entry of the 30,812 in the 19 decks moved by more than 0.2 ps or 0.2 percent: the
worst at the fresh corners is sa_ebufn_1's TE_B three_state_enable rise_transition at 1.2 V,
2.0 ns and 0.76 fF, -0.138 ps (0.12 percent), and at w98_in0 sa_mux2_1's A0 fall_transition at
8.0 ns and 4.48 fF, +0.216 ps (0.08 percent). sa_inv_1, sa_inv_4, sa_nand2_1, sa_nor3_1 and
sa_a22oi_1 came out bit for bit the same. Against a fixed 1 ps step, the fastest, slowest and
slow-ramp light-load points of every series of sa_mux2_1 and sa_ebufn_1 at 1.2 V are within
+0.165 ps (0.085 percent; 0.051 ps before). The grid check of those two cells at 1.2 V found no
miss either way (sa_mux2_1 0 of 2464 midpoints, worst +1.954 → +1.956 ps of 4.295 ps allowed;
sa_ebufn_1 0 of 1680, worst -1.541 ps both ways); the five cells whose tables did not move give
the grid study the same figures as before. sa_a22oi_1's 1.2 V deck is the largest, 3960
transients against the limit of 5000 a deck, and its ngspice now peaks at 86.4 MB, because
ngspice holds the control script in memory at about 22 bytes a byte and each point carries 12
more lines. The peak is ngspice's own, read by GNU time (review row A22).

| item | figure | run |
|---|---|---|
| model load, tt section by direct includes | 0.37 s | `tools/budgets.py`, 9f98c76 |
| model load and one inverter transient of each kit, interleaved in one run (a 1 ps step over 2 ns, 50 transients) | sky130 0.243 s and 38.2 ms a transient; sg13g2 0.224 s and 107.2 ms a transient, 2.8 times sky130's | `tools/kit_cost.py --repeats 5` on one core, 56e814e |
| `serviceage --kit sg13g2 devices` from an empty cache, 6 cores | sweeps of 33 decks 19.6 s (with their 13 figures), thresholds and fits 6.3 s, shift proof 2.6 s | the same commit |
| cache keys of one batch: each of the 118 included files (2.9 MB) read and hashed once, then 3.4 ms a further deck | 0.07 s for the first deck | `cache_key` with a shared memo, 71af8bc |
| characterisation, both fresh corners, 8 cores | 311 s wall, 954 CPU-s | `make libs`, 71af8bc |
| `make libs` again with nothing changed, seven processes | 11.5 s | `make libs`, a working tree of 7f9cc36 with the four new cells |
| `make libs` again with nothing changed, one process | 4.0 s: sweep 0.7, vt 0.3, shift proof 0.3, characterise 1.3 (0.56 s of it importing liberty-parser), liberty 0.3, slew axis 0.4, input capacitance 0.2, start-up 0.5 | `make libs`, 71af8bc |
| `make libs` again with nothing changed, seven corners and the derate stages | 6.5 to 7.1 s: characterise 2.0, slew axis 1.0 (seven libraries parsed), derate 0.7, derate sense 0.6, liberty 0.6, sweep 0.5, the rest under 0.2 each | `make libs`, 0552be5 |
| grid study of the four new cells, both fresh corners, 8 cores | 362.6 s | `serviceage grid-study`, 71af8bc |
| signoff run signoff/serviceage.toml -D build=sample, on 2 cores | 43.0 s, of which the two planted faults 21 s | `bash .ci/run` held to 2 cores, bd67e8e |
| signoff run signoff/counterparts.toml, on 2 cores | 7.5 s | `bash .ci/run` held to 2 cores, bd67e8e |
| peak memory of ngspice, one 50-transient deck | 24.0 MB | tests/test_decks.py, 71af8bc |
| `serviceage sweep`, 39 decks from an empty cache, with 13 report figures | 30.5 s wall, of which about 18 s draw the figures | `serviceage sweep`, cd938d5 |
| `serviceage vt` from an empty build, with 10 figures | 13.0 s, of which about 9 s draw the figures | `serviceage vt`, 3edbb1d |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7`, before the aged corners | 870 s: environment 52 s, sweep 29 s, vt 10 s, shift proof 5 s, characterisation of seven cells at two corners 697 s, checks 17 s, pytest 30 s, signoff 16 s and 9 s | 63581f5 |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7`, with the aged sample | 1197 s: environment 38 s, sweep 22 s, vt 7 s, shift proof 3 s, stress 5 s, characterisation (seven cells at two corners and five at five) 1036 s, derates and checks 13 s, pytest 19 s, signoff 43 s and 7.5 s | bd67e8e |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7`, with the clocked sa_ebufn_1 and the 15-slew 1.2 V axis, beside a CI run on the other six cores | 1599 s: environment 64 s, sweep 37 s, vt 11 s, shift proof 5 s, stress 8 s, characterisation 1299 s, derates and checks 57 s, pytest 35 s, signoff 71 s and 11 s | e5ff26d |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7`, with sa_ebufn_1's keepers, the enable-history stage and the 16-slew 1.2 V axis, beside a CI run of 0875915 on the six other cores for its first 14 minutes | 1695 s: environment 42 s, sky130's sample 1029 s (characterisation 673 s, three-state check 36 s, enable-history check 21 s, DVFS 83 s), sg13g2's sample 418 s (characterisation 302 s, enable-history 10 s), pytest 97 s, signoff 64, 6, 10 and 9 s, report 16 s | a clean clone of 992b0a9, empty HOME |
| the whole of `bash .ci/run` held to 6 cores by `taskset -c 0-5`, the same commit | 685 s, of which characterisation 478 s | e5ff26d |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7` on an otherwise idle machine, with every cell at w98, sa_buf_1, the synthesis, timed paths, ring and report | 2124 s: environment 43 s, sweep 24 s, vt 8 s, shift proof 3 s, stress 6 s, characterisation (eight cells at two corners and at w98, six at four) 1723 s, derates and their checks 24 s, input capacitance 8 s, three-state 31 s, synthesis 8 s, timed paths 40 s, ring 69 s, pytest 50 s, signoff 64 s and 9 s, report 10 s | 4850f00 |
| the whole of `bash .ci/run` on 8 cores beside another build | 854 s, of which characterisation 546 s | 286b32d |
| `make libs` from an empty build, 8 cores, after each point came to stop at its last crossing | 709.7 s wall, 4,451 CPU-s of the process and its children: sweep 25 s, vt 12 s, characterisation of eight cells at twelve corners 475 s, derate-magnitude 19 s, three-state 20 s, synthesis 11 s, timed paths 80 s, ring 45 s; the same build before the stop took 1,801 s, of which characterisation 1,545 s (working tree of 56b4718 with the _in1 corners) | `make libs` under GNU time, 23d2c51 |
| the kit folders (config/sky130, cells/sky130) against the build before them | the 13 libraries, the derate CSV and Tcl files and the two samples byte for byte the same; the 96 netlists differ only in the comment lines that name the cell file and the stress file's digest | `make libs` in a clone of a30847d against the build of 1b4db46 |
| every table of the twelve corners against the build before the stop | 0 of 152,220 entries past 0.2 ps and 0.2 percent; closest sa_ebufn_1's TE_B three_state_enable rise_transition at w98_in1, -0.135 ps (0.13 percent) | the build of 23d2c51 against that of 1b4db46 |
| `make libs` again with nothing changed | 28.0 s wall, 3.9 percent of the cold build, against the 1 percent asked for (signoff/pending): characterise 7.2 s (5.3 s of it rendering the 96 decks to find their cache keys, 1.8 s the keys), slew axis 3.2 s and synthesis 3.2 s (parsing the 13 libraries), derate magnitude 3.4 s, derate 2.5 s, derate sense 1.6 s, paths 1.4 s, liberty 1.3 s, sweep 1.0 s, the rest under 0.7 s each; before the Yosys and OpenSTA runs were cached, synthesis and paths alone took 9.7 and 10.9 s | `make libs` twice under GNU time, 23d2c51 |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7` beside other runs on the other six cores, after each point came to stop at its last crossing | 1435 s, green: environment 63 s, sweep 35 s, vt 9 s, shift proof 5 s, stress 15 s, characterisation (every cell at the two fresh corners, w98_in0 and w98_in1, six cells at four _in0 corners) 804 s, derates and their checks 37 s, input capacitance 20 s, three-state 46 s, synthesis 8 s, timed paths 75 s, ring 112 s, pytest 93 s, signoff 81 s and 12 s, report 14 s | a clean clone of 23d2c51 with an empty HOME |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7` beside helper runs on the other six cores, with every cell at w98_in1, to the end of the first signoff run | 2475 s: environment 60 s, sweep 39 s, vt 12 s, shift proof 6 s, stress 20 s, characterisation (eight cells at two fresh corners, w98_in0 and w98_in1, six at four _in0 corners) 1971 s, derates and their checks 39 s, input capacitance 17 s, three-state 34 s, synthesis 8 s, timed paths 56 s, ring 78 s, pytest 53 s, signoff 79 s (it failed on the four _in1 corners that the sample leaves out, which still had a library path; the split configuration passes them as listed rows) | 1b4db46 |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7` beside other runs on the other six cores, with the _in1 and DVFS corners of the sample | 1465 s, green: environment 49 s, sweep 35 s, vt 12 s, shift proof 4 s, stress 21 s, characterisation 783 s, derate magnitude 34 s, input capacitance 17 s, three-state 47 s, synthesis 9 s, timed paths 61 s, ring 95 s, DVFS 98 s, pytest 89 s, signoff 77 s and 8 s, report 18 s | a clean clone of 082f033 with an empty HOME |
| the same, with the sg13g2 devices | 1398 s, green: the sky130 chain 1127 s (characterisation 726 s), the sg13g2 devices 28.5 s (sweeps 18.9 s, thresholds 5.4 s, shift proof 3.3 s), pytest 86 s, signoff 79 s and 10 s, report 24 s; with no copy of the specification's locked files beside the clone, signoff's lock check had nothing to compare | a clean clone of 52b811b with an empty HOME |
| `serviceage libs` from an empty build, 8 cores, each kit in turn | sky130 930.6 s wall and 6,277 CPU-s of the process and its children, peak 377 MB: sweep 30 s, vt 9 s, characterisation of eight cells at sixteen corners 636 s, derate magnitude 22 s, three-state 22 s, synthesis 14 s, timed paths 91 s, ring 41 s, DVFS 36 s; sg13g2 762.5 s and 4,667 CPU-s: sweep 16 s, characterisation of eight cells at six corners 574 s, derate magnitude 15 s, timed paths 102 s, ring 17 s. Every library and derate CSV of both kits is byte for byte that of the incremental build in the project's checkout | `serviceage libs` and `serviceage --kit sg13g2 libs` under GNU time in a clean clone of 6fb53ae |
| `serviceage libs` again with nothing changed, with the stage record (review row A71) | sky130 1.11 and 1.37 s (0.12 and 0.15 percent of its cold build), sg13g2 0.99 and 1.01 s, each stage skipped; `make libs` of both kits 2.08 s, 0.12 percent of their 1,693 s, against the 1 percent asked for; before the record the same rerun of sky130 took 39.6 s, and with the lock and the check between stages of review row A72 it takes 1.36 and 1.33 s on six cores | the same run, right after the cold builds; the 39.6 s in the checkout on the tree of b919d17, the last two in the checkout on the working tree of 75ad4c6 |
| a transient against sa_a22oi_1's, from the CPU that each deck stores, in the cold builds above | sky130 at 1.8 V: sa_a22oi_1 23.6 ms, sa_mux2_1 54.3 ms (2.30 times), sa_ebufn_1 107.1 ms (4.54); at 1.2 V: 22.6, 46.5 (2.06) and 90.6 ms (4.01); at w98_in0: 23.6, 46.7 (1.98) and 99.9 ms (4.24); sg13g2 at typ_1p20V_25C: 41.6, 126.2 (3.03) and sa_ebufn_2 242.7 ms (5.83). Eight decks shared the eight cores, so each figure holds some contention | the CPU stored in build/tables by `serviceage libs` and `serviceage --kit sg13g2 libs` in the cold builds of 6fb53ae |
| a transient against sa_a22oi_1's at 1.2 V with sa_ebufn_1's keepers, from the CPU that each deck stores | tt_025C_1v20: sa_a22oi_1 17.0 ms, sa_mux2_1 34.0 ms (2.00 times), sa_ebufn_1 80.0 ms (4.71); w98_in0: 17.1, 35.7 (2.09) and 80.2 ms (4.68). Every 1.2 V deck of the build ran in the same run, on eight cores that a grid study of sg13g2 shared | the CPU stored in build/tables by `serviceage libs` on the 16-slew 1.2 V axis of 7a2cbc5 |
| the whole of `bash .ci/run` held to 2 cores by `taskset -c 6,7`, both kits' samples, beside test and rerun runs on the other six cores | 2251 s, green: environment 61 s; sky130 1326 s (sweep 37 s, stress 29 s, characterisation 847 s, derate magnitude 35 s, input capacitance 18 s, three-state 54 s, synthesis 11 s, timed paths 64 s, ring 105 s, DVFS 102 s); sg13g2 629 s (sweep 24 s, characterisation 481 s, input capacitance 14 s, three-state 9 s, timed paths 47 s, ring 24 s); pytest 95 s; signoff 74 s and 9 s for sky130, 15 s and 11 s for sg13g2, kit medians 1.3 and 1.8 s; report 26 s; signoff's lock check 2 of 2 in each run, with the specification's locked files beside the clone | a clean clone of b919d17 with an empty HOME |

Each point's stop time and maximum step are set inside the deck from the neighbouring point
already run: the window covers the expected delay plus three output transitions, twice over,
and the maximum step is a fortieth of the expected output transition, but never below 0.5 ps.
A delay and transition point stops once its last crossing is measured, with a lead-in of a
larger step where a slow ramp holds a fast output back (characterisation method notes).
`.venv/bin/python -m serviceage.studies.step CELL CORNER` reruns every grid point of a deck with a
fixed 1 ps step. With the decks of commit 9f98c76 every point of both cells at both corners agreed within
0.2 ps or 0.5 percent (worst +4.3 ps, 0.21 percent, on a 2.1 ns fall transition of
sa_nand2_1 at 1.2 V). The study has not been run on the four cells added since. At a fixed
1 ps step it would cost about 2.6 s a transient for sa_mux2_1 at 1.2 V (twice the plan's
1.3 s at 2 ps), over an hour of CPU for that deck alone. Their tables are checked against
ngspice by signoff's arcs check and between points by the grid study.
