Characterisation method
=======================

We characterise each cell at each corner with one ngspice deck, rendered from
templates/arc.sp. The deck includes the files of the tt section of
libs.tech/combined one by one, the corner's netlist of the cell, and a control loop that
runs every point of the cell in turn.

Thresholds and driver
---------------------

Delay and slew thresholds, the slew derate and the units are read from the header of
sky130_fd_sc_hd__tt_025C_1v80.lib. A header that lacks one of them is an error.

* Delay runs from the input's 50 percent point to the output's 50 percent point.
* Slew is the 20 to 80 percent time of the output, with a slew derate of 1.0.
* The input is a straight ramp whose 20 to 80 percent time is the index slew, so the full
  swing takes slew / 0.6.

Points and side states
----------------------

For every input, every level of the other inputs under which that input moves the output is
simulated, for both input edges, over the whole grid. A table without ``when`` holds, at each
point, the greatest delay and the greatest transition over these side states. The two need not
come from the same state: two states of sa_mux2_1 reach X within a picosecond of each other
with transitions 13 ps apart, so the transition of the slowest state alone would jump where
they trade places, and no grid would hold it between points. signoff's arcs check accepts a
table anywhere within its bound of the range of the sensitising states. A pin whose
side states give both senses (a mux select) is written as a positive_unate and a
negative_unate arc. For sa_mux2_1's S these are A0 low with A1 high, and A0 high with A1 low;
signoff's liberty and arcs checks accept the pair as it is written.

Each point sets its own stop time and maximum step from the neighbouring point already run
(the previous load of the same slew, or the previous slew at the first load):

* the window runs to the input's 50 percent point plus half the ramp, plus twice the expected
  delay and three expected output transitions, scaled by the ratio of the two loads;
* the maximum step is a fortieth of the expected output transition, but never below 0.5 ps,
  and the first point of a series, which has no neighbour, takes 0.5 ps.

A delay and transition point stops at the first timepoint at which its input has passed 50
percent and its output its last slew threshold, so nothing measured is lost and the window
above is only its limit. Where the run to that threshold would take more than 1000 maximum
steps (a slow ramp holding back a buffered output), the step limit is lifted to a fiftieth of
the window until the output has moved a tenth of VDD, and that point runs at trtol 0.005
instead of the deck's 0.15; the fortieth of the expected output transition applies again from
there. An enable point takes no lead-in, because its run opens with the cell's own disable
edge and the pull, edges of 10 ps and 1 ps; with the lifted limit and the tight tolerance over
them ngspice stopped with a timestep too small on sa_ebufn_2 of sg13g2 at w98. Disable points
and the charge point keep their whole window and the step above.

Transitions are written as the measured 20 to 80 percent time divided by the slew derate.

After each point's measures the deck runs ``destroy all``. Only the inputs, their currents and
the output are saved. A missing crossing, a failed measure or any ngspice error line stops the
stage and names the cell, corner and point. No point is filled in.

Input capacitance is the charge drawn through the input source over a full swing, divided by
the swing, at the middle slew and the first load, with the first side state of the pin. It is
written as rise_capacitance and fall_capacitance, and their mean as capacitance. The input
capacitance check drives each pin through a ramp of its own (1.25 ns from 0 to 100 percent)
under the same side state and load, and compares each written figure with the charge that its
source delivers up to 2 ns past the ramp, divided by the swing. Each figure must agree within
2 percent. Every output has settled by then, and a node between series devices that goes on
charging through subthreshold current for up to 100 us counts in neither figure, because
timing never waits for it. The charge after 100 us, less the DC leakage before and after the
edge, is printed beside each comparison and is not judged.

Three-state cell
----------------

sa_ebufn_1's Z (sa_ebufn_2's on sg13g2) has function "A" and three_state "TE_B". A to Z is a
combinational arc measured with TE_B low. TE_B to Z has a three_state_enable arc (negative_unate) and a
three_state_disable arc (positive_unate). A switch of 1 ohm on, 1 Tohm off joins Z to a source
in the deck, and holds Z as each measurement needs.

* Enable. The cell starts enabled, driving Z to the level of A, and its TE_B rises in 10 ps.
  The switch then holds Z at the other rail for 1 ns and lets go 10 ps before TE_B falls with
  the index slew. While Z is released, the cell's keepers hold the nodes between its output
  devices at their rails, so the edge does not depend on what the cell drove last or how long
  it has been released; the enable-history check below runs it after three histories. Z must
  stand within 2 percent of VDD of the other rail when the ramp starts, or the stage stops.
  cell_rise and cell_fall are the delay to Z rising and falling, with their transitions.
* Disable. Z is held by the switch 2 percent of VDD off its enabled rail (sky130; 5 percent on
  sg13g2, disable_hold_share of the kit's cells.toml), so the stage carries a current of
  microamperes, and the disable time runs from TE_B at 50 percent to the last
  crossing of a tenth of that current. Less than 0.1 uA before the edge stops the stage. Held
  this way, Z does not depend on the load, so each slew is run at the first load and written
  across the row. cell_fall leaves 1 for Z and cell_rise leaves 0. OpenSTA requires transition
  tables on the arc, and they hold the current's 90 to 10 percent fall time.
* The capacitance of Z is the charge that the switch's source delivers over a full swing of Z
  with TE_B high, at the middle slew, and the greater over both levels of A.
* The charge of TE_B is taken with A low and Z held at 0 by the switch, over both edges.

Signoff does not simulate disable tables, so the three-state disable check does. It runs
every disable table again, cell_rise and cell_fall at every corner the cell is built at, in a
deck of its own on the same definition: Z is tied to an ideal source the kit's hold share of
VDD off its enabled rail, and the time runs from TE_B at 50 percent to the last crossing of a tenth of that
source's current before the edge. Each table is run at three points of its own axes: the grid
point at the middle slew and middle load, the midpoint of the interval a third of the way along
each axis, and the midpoint of the last interval of each axis. Every level of the other inputs
that enables Z to the table's level is run, and the greatest time is kept, as in the table. The
written table is read from the corner's Liberty file and interpolated bilinearly, as OpenSTA
does. A point passes when the two differ by at most 2 ps or by at most 5 percent of the
simulated time, the bound of signoff's arcs check, and a table passes when all three do. The
same runs time the table's transition (rise_transition with cell_rise, fall_transition with
cell_fall) as the characteriser does, from the last crossing of 90 percent of the held current
to the last crossing of 10 percent over the slew derate, the greatest over the enabling states,
and the table passes only when its transition passes too at the same three points. The runs
use a fixed 1 ps step and stop 1 ns after the end of the ramp. A table that signoff/pending
lists, and the library therefore leaves out, is judged on its characterised figures, which are
what the writer would write.

The enable-history check (``serviceage check enable-history``) runs both enable edges of every
three-state cell at every corner it is built at, in a deck of its own
(templates/three_state_history.sp), after three histories of the disabled cell: settled, the
operating point with TE_B high and Z held at the rail it leaves until 10 ps before the ramp;
documented, the characteriser's own sequence above; and other level, where the cell drives Z to
the other level (with the first levels of its other inputs that do so), disables itself, and
its data inputs change to the enabling levels 0.3 ns after its disable edge while the switch
holds Z. Each edge is run at three points between the written table's entries: the first
interval of both axes, the middle slew interval at the first load interval, and the last
interval of both axes, with a maximum step of 1 ps or of a hundredth of the table's transition,
whichever is longer. The written delay and transition, interpolated bilinearly, must lie within
2 ps or 5 percent of the slowest history at each point, the greatest over the levels of the
other inputs that enable Z to that level. It is an accuracy gate: no row of signoff/pending
holds a miss open.

The three-state level check requires that, with the pull of the pull-move study attached and
the driver enabled, Z stands within 2 percent of VDD of its rail before the edge. The study
itself is printed beside the verdicts and gates nothing. A pull to the other rail, sized from
an operating point so that the enabled level sits 1 percent off its rail, times the move of Z
by a tenth of VDD after TE_B's 50 percent point, less the same move after an ideal switch-off
at that point. It times the pull carrying away the charge that the pfet next to Z puts on Z
as it turns off, not the driver (review rows A26 and T2).

Left out
--------

A table or derate whose own check misses is not written. While signoff/pending lists a
``check:three-state-disable`` row for a cell, table and corner, ``serviceage liberty`` leaves
that table and its transition out of the disable arc at that corner, and the whole arc once
both tables are listed. The library's opening comments and a comment in the arc say so.
While it lists a ``check:derate-sense`` or ``check:derate-magnitude`` row, or a
``check:three-state-disable`` row, ``serviceage derate`` leaves out the ``set_timing_derate``
line of the input edge that the row's table falls under, even where other arcs give that edge a
ratio, and writes a comment in its place that names the row, the greatest measured ratio and
the aged library to time the cell with. OpenSTA then applies no derate to that edge, so the
derate file times it fresh, which is optimistic by that ratio. The derate CSV keeps every
point, so the checks still judge what was left out. A listed row that passes is stale and
fails its check, until the row is taken off the list and the part is written again. The
three-state check also reads each written library and fails where a disable table is written
that is listed, is not written though not listed, or differs from the characterised figure,
since signoff does not simulate the arc.

Grid
----

Loads start as seven points spaced geometrically between the first and last load of the
counterpart's index in the hd library. The grid study (``serviceage grid-study``) simulates
five points in every interval of every table, its middle in both axes and the four points a
third and two thirds of the way along each axis, and compares each with the bilinear value
that OpenSTA would look up, at the arcs check's bound of 5 percent or 2 ps. A table that bends
near one end of an interval can err more away from the middle than at it. Points were added
where the study found misses, and the chosen axes stand in each kit's cells.toml with the
study's result. A disable table is run at one load and written across its row, so the study
judges one load of it. A feature narrower than a third of an interval can still lie between
the five points.

At every corner the last slew index must be at least the largest output transition of that
corner's tables up to max_capacitance, and max_transition is the last slew index. The fresh
and aged 1.2 V corners share their axes, so derates can be formed point by point.

Aged corners
------------

An aged corner names a row of config/workloads.csv and the level that every input holds
while the devices age. ``serviceage stress`` runs an operating point of each fresh cell at the
corner's supply and temperature with every input at that level. An nfet whose gate stands more
than VDD / 2 above the lower end of its channel, and a pfet whose gate stands more than VDD / 2
below the higher end, holds the stressed state and takes the row's aggressive shift; every
other device takes the complementary shift. Taking the channel's end rather than the source
of the netlist judges a device of a series stack by the voltage its channel sees.
build/stress/CORNER/CELL.csv lists each instance with its flavour, W, L, Vgs, class and shift.

The stress-class check (``serviceage check stress-classes``) holds the stress files of
sa_inv_1, sa_nand2_1 and sa_ebufn_1 at every aged corner built against a class table written
by hand from their topology with every input low (tests/cases/bti/hand_classes.csv; on sg13g2
sa_inv_1, sa_nand2_1 and sa_ebufn_2 against tests/cases/sg13g2/hand_classes.csv): each
instance must carry exactly its hand class and the shift of that class in the corner's row of
Table I. The table is read from an excerpt of the reference's text (tests/cases/bti/table_i.txt)
by the reader that tools/extract_workloads.py uses, not from config/workloads.csv, so a wrong
row of the CSV or a fault of the stress stage shows here.

``serviceage netlist`` then writes each aged cell with every instance in the gate-source
wrapper of its flavour at the shift of its row, and the wrappers themselves ahead of the cell.
The writer refuses an instance with parameters other than w and l, because the wrapper passes
only those to the kit's subcircuit. The fresh corners keep the cell as it is. Each aged corner
shares the 1.2 V axes, so its tables line up point by point with the fresh 1.2 V ones, and its
Liberty file says in a comment which row and which shifts made it.

DVFS profiles
-------------

A profile of config/KIT/dvfs.toml steps the supply after fresh devices, each step a duration
and a level, and names its row of config/workloads.csv and the level that every input holds.
Each class's stress prefactor is anchored at its Table I shift after five years at 1.2 V and
scaled to a step's supply by A(V) = A(1.2) * (V / 1.2)^m, with m the ``voltage_exponent`` of
config/bti.toml. The model's superposition carries the shifts across the steps: at a step down
the shift stressed so far is released and recovers on its own clock while a fresh power-law
component of the new level starts, and at a step up the stressed component goes on at the new
level from its equivalent stress time.

Every step after the first starts a guard-band point, the worst case right after a step down
and the best case right after a step up. ``serviceage stress`` writes the stress file of every
point beside the Table I corners, placing the point's two class shifts by the same operating
point, and the points are named as corners: the fresh corner of the step's supply followed by
``_dvfs_PROFILE_sSTEP``. ``serviceage dvfs`` writes build/dvfs/PROFILE.csv with each step's
start, supply, kind and both classes' shifts at its start and end, equation (1) of the
reference on BTI under DVFS, df/f = -dVt / (VDD - Vt), averaged over the ring cell's nfet and
pfet with their alpha-power Vt fitted at the step's supply, and the ring's df/f. The ring is
the 11-stage ring of the ring oscillator, run on the point's aged netlist of sa_inv_1 against
the fresh ring of the same supply; its stop time comes from the fresh corner's STA period.
At one point of each profile (``checked_step``) the ring runs twice more on the cell file of
sa_inv_1 with gate sources from the hand class table at the profile's shifts, one at zero and
one at the shifts, and the two df/f must agree within 10 percent of df/f.

A step of no length, a supply above the devices' rating (``rated_vdd``) or with no fresh
corner of the kit, a step that keeps the supply of the one before, an unknown row and a
garbled file stop the stage with the file and the place. The model's anchor check (five years
at 1.2 V) applies to the Table I corners only.

Derates
-------

``serviceage derate`` divides each aged delay by the fresh 1.2 V delay of the same arc, output
edge, side state and grid point, and keeps the greatest ratio, because the slowest state at an
aged corner need not be the slowest fresh one at the same point. A ratio is formed only where
the fresh delay is positive and at least a tenth of the input slew. At slow ramps the fresh
delay is negative or near zero (sa_inv_1's cell_fall at tt_025C_1v80 is -0.063 ns at 1.5 ns
and 0.5 fF), and a ratio of such delays says nothing of the ageing. The excluded points are
listed in build/derate/CORNER.csv with their reason and are timed with the aged Liberty; the
derate file does not cover them. The disable arc of sa_ebufn_1 gives ratios like every other
arc. An edge whose derate misses its sense or magnitude check, or whose disable table misses
the three-state disable check, is left out of the Tcl (see Left out).

build/derate/CORNER.tcl sets one late cell-delay derate per cell and input edge for timing with
the fresh 1.2 V library. OpenSTA picks a derate by the edge of the input, so a negative_unate
cell_rise derate is written under ``-fall``, a pin with two arcs (a mux select) gets the greater
under each edge, and three-state arcs are mapped by their type: both enable derates of
sa_ebufn_1 go under TE_B falling and both disable derates under TE_B rising, whatever the
output edge.

Two checks judge every written derate, which is the greatest ratio of each cell, arc and
output edge at an aged corner.

* The derate-sense check requires that derate minus 1 has the sign of the shift on the network
  that drives the output edge. The network is the pfets (rising output) or nfets (falling
  output) whose channels join the output to a supply, read from the cell in cells/sky130/; a disable
  from 0 switches the pull-down off and one from 1 the pull-up. The shifts come from
  build/stress, never from the aged netlist. Beside each verdict the check prints the first
  order, the mean of alpha * dVt / (VDD - Vt) over that network with alpha and Vt from the
  1.2 V alpha-power fit of each device's flavour and size, and the fresh delay over the slew
  at the derate's point. The first order gates nothing. At the slow ramps where the greatest
  fall derates sit, the fresh delay is about a tenth of the ramp and the output moves only once
  the input has crossed the nfet's threshold, so the derate runs 3.4 to 4.4 times the first
  order there (review row T1).
* The derate-magnitude check simulates every written derate again, at its own grid point and
  side state, on the cell of cells/sky130/ with a DC source in series with every gate, placed by the
  check's own edit of the netlist. One run has every source at the shift of
  build/stress/CORNER/CELL.csv and one has every source at zero, and the ratio of the two
  delays must give derate minus 1 within 10 percent. The runs are the characteriser's own
  series, each started from the tables' delay and transition at the point. Since the check
  places the sources itself, a shift that the netlist writer applies twice, with the wrong
  sign or to the wrong device is caught, and a ratio written under another arc or edge is
  simulated at another point and misses.
* At tt_025C_1v20_5y_w98_in0 the magnitude check also runs the greatest cell_rise and
  cell_fall derate of sa_inv_1, sa_nand2_1 and sa_ebufn_1 with the shifts of a class table
  written by hand from each cell's topology (tests/cases/bti/hand_classes.csv) and the Table I
  row of the corner, read from the reference's text. These shifts do not pass through the
  operating point or the stress file, so a misread operating point, a swapped column or a
  wrong workload row fails here.

A derate that misses either check stands on signoff/pending with its figure, and its input
edge is left out of the Tcl (see Left out). A miss of the run with the hand table's shifts
cannot stand on the list, because it shows a fault of the stress assignment, not of a
derate, and it stops the build.

Templates and mapping
---------------------

Every table repeats its own index_1 and index_2 and names the lu_table_template of its size,
delay_template_SxL for S slews and L loads. A library therefore holds one template per table
size, whose axes are those of the first cell of that size. Under one shared template,
sa_inv_4 (13 loads) and sa_mux2_1 (12 loads) broke ABC's Liberty reader, which asserts when a
table's index_2 differs in length from its template's. OpenSTA and Yosys' ``read_liberty``
accept such a file, so the synthesis stage compares every table with its template itself
before ABC reads the library.

``serviceage synth`` maps synth/design.v, an adder and comparator behind a 2:1 select whose
result also drives a three-state bus, onto each written library with synth/map.tcl:

* ``tribuf`` runs right after ``proc``, because ``synth`` would otherwise fold
  ``enable ? result : 'z`` into ``result``;
* after ``synth``, each ``$_TBUF_`` becomes the kit's three-state cell (sa_ebufn_1, on
  sg13g2 sa_ebufn_2) with a ``$_NOT_`` on its enable (TE_B is active low), by a techmap that
  ``serviceage synth`` fills in from synth/tbuf_map.v, and ``abc -liberty`` then maps the
  logic and that inverter;
* ``stat -liberty`` gives the cell counts and the area.

ABC's mapper needs a buffer cell, and on a library without one Yosys 0.69 ends with
``ABC failed with status B``, so the stage first requires a cell whose function is its one
input. Every cell left in the netlist must be a cell of the library.

The proof (synth/prove.tcl) reads the cells' functions from the same Liberty file with
``read_liberty`` without ``-lib``, so sa_ebufn_1 becomes a three-state model. The SAT passes
have no model of a three-state buffer, so both the RTL and the flattened netlist pass through
synth/split_map.v, which turns each buffer into its data and an enable wire named after the
bus bit it drives. The enable wires are exposed as ports, and ``equiv_make``,
``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert`` must prove every pair equal,
so a swapped enable polarity fails as a logic error does. Icarus Verilog then runs
synth/testbench.v over all 256 input vectors, with cell models that Yosys writes from the
same Liberty file, and compares every output with ``!==``, so a high-impedance bit matches
only a high-impedance bit.

Timed paths
-----------

Each path of config/sky130/paths.toml is timed at a corner twice: by OpenSTA, from the corner's
library and the path's SPEF, and by one ngspice deck rendered from templates/path.sp. The deck
includes the tt model files and the build netlists of the path's cells at that corner, as the
characterisation deck does, and goes through the same runner and cache.

* The netlist sta/paths/NAME.v (sta/paths/sg13g2/ for that kit's chain and enable) is read by
  a small structural reader: one module, scalar ports and wires, instances of our cells with
  named connections, and 1'b0 or 1'b1 on a side input.
  An unknown cell or pin, a pin left open, and a net that nothing drives or nothing reads are
  refused. A tied pin is joined to the kit's ground or supply pin in the deck (VGND or VPWR on
  sky130, VSS or VDD on sg13g2).
* The deck reads build/paths/NAME.spef back and places each ``*RES`` entry as a resistor and
  each ``*CAP`` entry as a capacitor to ground, so the SPEF is the one description of the
  wires. The ``*CONN`` entries of a net must name exactly its pins and ports in the Verilog,
  with their directions.
* The input is the characterisation's straight ramp with the path's slew_ns as its 20 to 80
  percent time, and the output port carries load_pf.
* The level of every net before and after the input edge is worked out from the cells'
  functions. This gives the output edge, which OpenSTA must report as well, and the edge of
  every pin. The delay runs from the input's 50 percent point to the output's. Each pin's own
  crossing and 20 to 80 percent time are measured too and written to
  build/paths/CORNER/NAME.nodes.csv. These are kept for tracing a miss by hand against
  OpenSTA's own report of the path; no stage compares them.
* The maximum step is fixed at 1 ps, the reference step of the step study. The window ends
  2 ns per cell of the path after the ramp. A crossing outside it fails its measure and stops
  the stage.

The enable path starts with TE_B low, raises it in 10 ps, holds Z at the rail opposite to A's
tie for 1 ns through the switch of the characterisation, and lets go 10 ps before TE_B falls.
Z must stand within 2 percent of VDD of that rail when the ramp starts. A rising TE_B is
refused, because a disable releases Z, which keeps its level, so it has no path delay. The
three-state disable check judges the disable instead.

A path, edge and corner passes when (STA - ngspice) / ngspice is within 10 percent, with the
arrival OpenSTA gives from the SPEF. The SDF that OpenSTA writes from that run must give the
same arrival within 1 ps when it is read in place of the SPEF. A miss fails the stage, as does
any run that cannot be read.

Ring oscillator
---------------

The ring deck is rendered from templates/ring.sp on the ring path's Verilog and SPEF. The
stages are taken in order from the path's input to its output, and an even count is refused
because such a ring latches. The first stage's input is placed on the far end of the wire of
the output net, so the closing stage drives the same wire and pin as the others, and the
input net must carry no wire of its own. The deck includes one netlist of sa_inv_1: the build
netlist of the corner, or the gate-source netlist of the hand check.

* ``.ic`` sets the stage outputs alternately to VDD and 0. With an odd count one stage starts
  against its input, which kicks the ring.
* The maximum step is fixed at 1 ps, as for the timed paths. The stop time is 17 times the
  corner's STA period times 1.25.
* ``meas ... when v(node)=VDD/2 rise=5`` and ``rise=15`` on u1's input give the period as
  (t15 - t5) / 10. A measure that does not find its crossing stops the stage, and no default
  period is used.

The STA period is the sum of the rise and fall arrivals of the cut-open path, with the output
load replaced by the A pin capacitance (the ``capacitance`` attribute) of sa_inv_1 in the
corner's library. A corner passes when (STA - ngspice) / ngspice is within 10 percent.

The hand check writes two netlists with the gate-source edit that the derate-magnitude
check also uses (serviceage.bti.gate_sources), one with every source at zero and one at the hand class table's Table I shifts of the
w98 row. Their df/f is taken between the two, so the check shares no netlist and no fresh run
with the reported figure. It passes when (reported - hand) / |hand| is within 10 percent, and
a hand ring that does not move fails.

Caching
-------

Every ngspice result is kept under build/cache, keyed by the SHA-256 of the deck text, the
ngspice version and the bytes of every file the deck includes. Files inside the project enter
the key by their path relative to the project's root, so a build moved or copied with its
checkout keeps its cache; the kit's model files keep their absolute paths. The Yosys, Icarus
Verilog and OpenSTA runs of the studies are kept the same way, keyed by the tool's version
line, the script, every file the run reads and its other settings. What is kept is what the
stage parses from the run (the mapped netlist, the cell and proof counts, the simulation's
vectors and mismatches, OpenSTA's arrivals with the rewritten SDF), and a kept result goes
through the same checks as a fresh one. An unchanged rerun therefore starts no tool, a changed
input reruns exactly the runs that read it, and a run that fails is never kept.

``serviceage libs`` and ``serviceage devices`` also skip whole stages. After each stage that
runs to its end, the chain's record (build/stages.json, and build/stages_devices.json for the
device stages alone) holds the stages completed so far, a digest of what a stage can read from
outside the build, and the SHA-256 of every file of the build that a stage can read back. The
digest covers the project's sources, configuration, templates, scripts, cell netlists, hand
tables and signoff/pending by their paths in the project; the kit's device models as a deck
loads them with the ngspice version; every kit file or folder that config/KIT names through a
variable or from the root; the versions of Yosys, OpenSTA, Icarus Verilog, Python and its
packages; PDK_ROOT; and the stages' settings. The build's files leave out build/cache, the run
folders, signoff's reports, matplotlib's cache, other kits' builds and the report that
``serviceage report`` writes at the top of build/report. A rerun skips the recorded stages
while all of that is unchanged. Any change, a removed or added file included, runs the chain
again from its first stage, whose tool runs then come from the caches, and a stage that failed
runs again after the stages before it are skipped. The record takes whatever the build holds
after a stage, so the chain holds its build alone through a lock on build/.lock, which every
other command shares, and a build that changes between two stages of a run stops the record
for that run. The record holds paths relative to the build, so a build copied with its
checkout skips its stages too.
