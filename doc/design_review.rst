Design review
=============

This table carries every finding against the design, its severity, the fix or the reason
for none, and what covers it. Where the part is not built yet, the row of signoff/pending
that holds it is named instead. R1 to R10 come from the review of the first plan. S1 to S4
are cases from a second review of the plan, which was done by reading and simulated nothing;
each was checked against the plan and our own runs as noted. T1 and T2 are checks of the plan
whose reference was wrong, found by our own runs on the full build, and V3 comes from a review
of the plan's third revision; the plan was changed for each. A1 to A42 and A45 were found
while building, A43 and A44 take up W1 and W2 of the plan's review, and A47 takes up V1 and V4
of the review that gave V3. The changes of the
architecture among them (A1, A2, A11 and the step rule of R5) were reviewed by reading once, by
one reviewer, which gave A11 to A13. The next ones (the one-process chain of A19, the tables of
A21, the batch cache keys and the input-capacitance check of A15) were reviewed the same way,
which gave A22 to A25 and the second case of A15. The aged corners, the derates and their
checks were reviewed the same way once more, which gave the second half of A33 and A35 to A38.
The clocked sa_ebufn_1 and the rule of A40 were reviewed the same way, which gave A42 and the
second limit of A26. The checks of T1, T2 and V3 and the repairs of A45 were reviewed the same
way, which gave A46, and the parts for W1, W2, V1, V2, V4 and V5 once more, which gave A49.
V2 and V5 are rows of their own; A48 was found by the paths' own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 kohm pull on Z of sa_ebufn_1 is stronger than the driver, so the planned 10
       percent disable measure never crosses.
     - high
     - Disable time from the output stage's current with Z held 2 percent off its rail; enable
       tables start Z at the other rail from a pull released before the edge. The pull of the
       level check and of the pull-move study is sized from an operating point to hold the
       enabled level 1 percent off its rail.
     - ``serviceage check three-state`` in ``make libs`` and CI, at every corner the cell is
       built at: the level check passes everywhere (at most 0.98 percent, working tree of
       5ef8c80 on the tables of commit 5ef8c80); the disable check is T2.
       tests/test_three_state.py.
   * - R2
     - Output transitions at 1.2 V run far past a 1.5 ns slew axis, and OpenSTA then
       extrapolates.
     - high
     - The 1.2 V slew axis runs to 10 ns and is shared by every 1.2 V corner. max_transition
       is the last slew index.
     - ``serviceage check slew-axis`` on every written library in ``make libs``;
       tests/test_slew_axis.py with cases just past the limit.
   * - R3
     - signoff's kit median is pooled over all cells, so cells can miss unseen.
     - medium
     - ``serviceage check kit-median`` gates each cell's median at 25 percent from signoff's
       reference CSV.
     - ``make test`` after the counterparts run; tests/test_kit_median.py.
   * - R4
     - The derate-sense check could read the flipped netlist and miss the planted fault.
     - high
     - The check reads the requested shifts from stress/CORNER/CELL.csv and the topology
       from the cell in cells/, never from the aged netlist.
     - The ``flip_pmos_shift`` fault of signoff/serviceage.toml, caught in CI: sa_inv_1's
       rise derate minus 1 at w98 becomes -0.0559 against +0.1648 expected (full build,
       commit 50462c3); tests/test_derate.py (shifts of both signs, a factor of 3 just inside and past).
   * - R5
     - Transients were priced from the inverter with a fixed 8 ns window, which fails at
       1.2 V and costs too much with a fixed step.
     - high
     - Each point's stop time and maximum step come from the neighbouring point already run,
       computed inside the deck's control loop. The step is a fortieth of the expected output
       transition. A first rule that took a twentieth of the faster of ramp and output edge
       missed the slow point by 2.1 percent (tests/test_decks.py before commit 9f98c76) and
       forced sub-picosecond steps over long windows.
     - tests/test_decks.py compares a fast and a slow point with a fixed 1 ps step run;
       tools/step_study.py compares every grid point (results notes, Budgets); CI prints each
       stage's time.
   * - R6
     - A 5 x 5 grid misses the 5 percent bound between points.
     - high
     - ``serviceage grid-study`` simulates every midpoint of every table and compares it with
       the bilinear value. Geometric 9 x 7 axes missed 26 of 576 midpoints at tt_025C_1v80
       (a run before commit 9f98c76),
       so the slow end of each slew axis is linear and each load axis has four more points:
       12 x 11 at 1.8 V and 13 x 11 at 1.2 V, with no miss at either fresh corner. The 1.2 V
       axis later took two more slews for sa_ebufn_1 (A41).
     - The study's runs named in config/cells.toml, at both fresh corners and at w98;
       signoff's arcs check in CI.
   * - R7
     - CI could not end within 60 minutes on 2 cores with fixed steps.
     - high
     - Per-point settings (R5). signoff includes the tt files directly, as our decks do.
     - Stage times printed by .ci/run; the budget table of the results notes.
   * - R8
     - The planted fault would rebuild every aged corner.
     - medium
     - The fault's build (``make fault-build``) remakes only sa_inv_1 at the w98 corner and
       that corner's derate rows, and takes the rest from the build.
     - signoff's faults check: both faults in 24 s (``signoff run --only faults``, commit
       05f4dee).
   * - R9
     - Decks keep every transient plot in memory.
     - medium
     - ``destroy all`` after each point's measures; only measured nodes are saved.
     - tests/test_decks.py runs a 50-point deck and bounds ngspice's peak memory at 100 MB,
       read through GNU time because a child of pytest inherits pytest's own peak. It also
       counts one ``destroy all`` for each ``tran``, since the inverter alone stays far
       under the bound either way.
   * - R10
     - OpenSTA's ``-rise`` and ``-fall`` select an arc by its input edge.
     - high
     - The derate writer maps each output edge through the timing sense, and a select pin's
       two arcs give the greater under each input edge.
     - tests/test_sta_derate.py times two sa_inv_1 and sa_ebufn_1 in OpenSTA with the w98
       derate file and checks every stage against the hand product; tests/test_derate.py.
   * - S1
     - A netlist writer that applies each shift twice passes every planned check, because
       signoff and the timed paths simulate the same netlist and the sense check allows a
       factor of 3.
     - high
     - Add a one-point comparison of derate minus 1 with sa_inv_1 simulated with
       hand-placed gate sources at the Table I values, within 10 percent, beside the sense
       check.
     - ``serviceage check derate-magnitude`` in ``make libs`` (-0.04 and -0.35 percent on the
       build of commit 05f4dee); the ``double_shift`` fault, caught in CI at +117.75 percent.
   * - S2
     - Delays at slow input slews are negative or near zero, where a ratio of aged to fresh
       delay has no meaning. The case held for our own tables: sa_inv_1's fresh cell_fall at
       tt_025C_1v80 is -0.063 ns at 1.5 ns and 0.5 fF (``serviceage characterise``, commit
       cc5117c).
     - high
     - Form and check derates only where the fresh delay is positive and at least a stated
       share of the input slew; list the excluded points and time them with the aged Liberty.
       The share is a tenth (A33).
     - tests/test_derate.py (a delay just above and below the share, zero and negative);
       build/derate/CORNER.csv lists every excluded point with its reason.
   * - S3
     - The disable time is planned on the output stage's current, which is only leakage once
       Z has settled with a capacitive load.
     - high
     - Hold Z with an ideal source 2 percent of VDD off the enabled rail and time the fall of
       the driver current to 10 percent. The check runs the same definition in a deck of its
       own at three points of every disable table (T2). The plan's second simulation, which
       subtracts the drift after an ideal switch-off, is kept as a study that gates nothing.
     - The characteriser stops where the held stage carries less than 0.1 uA before the edge
       (tests/test_characterise.py), and so does the check; ``serviceage check three-state``
       in ``make libs`` and CI at every corner of sa_ebufn_1 passes all 14 disable tables
       (worst -1.75 ps of 3.62 ps allowed, working tree of 5ef8c80 on the tables of commit
       5ef8c80).
   * - S4
     - Enable derates of sa_ebufn_1 are mapped by timing sense, but both belong under the
       falling edge of TE_B because OpenSTA selects by input edge.
     - high
     - For three-state arcs the input edge comes from the timing type and enable polarity;
       sa_ebufn_1 joins the OpenSTA derate test.
     - tests/test_derate.py (each timing type and table); tests/test_sta_derate.py (the
       enable arc of sa_ebufn_1 under TE_B falling).
   * - T1
     - The derate-sense check's band of a factor of 3 around the first order is the wrong
       physics at slow ramps. sa_inv_1's cell_fall at w98, 10 ns and 0.5 fF, has a derate of
       1.157 against a first order of 1.036. At 1.2 V Vtn + abs(Vtp) exceeds VDD, so on a slow
       ramp the output moves only once the input crosses the nfet's threshold, and 12 mV
       moves that crossing by 0.16 ns. 25 verdicts of five cells failed alike while the
       gate sources placed by hand agreed with the tables at the one point they were run.
       With those edges left out of the Tcl, an aged path through the rising input of five
       cells was timed up to 30 percent optimistic (A33).
     - high
     - The sense check keeps its sign test on every written derate and reports the first
       order, with the fresh delay over the slew at the derate's point, without gating it.
       The derate-magnitude check runs at every written derate, at its own grid point and
       side state, on the cell with gate sources placed by the check itself at the shifts of
       the stress file, within 10 percent of derate minus 1.
     - ``serviceage check derate-sense`` and ``serviceage check derate-magnitude`` in ``make
       libs`` and CI; the ``flip_pmos_shift`` and ``double_shift`` faults of
       signoff/serviceage.toml; tests/test_derate.py.
   * - T2
     - The three-state disable's second simulation timed the pull, not the driver. With
       ideal enable edges that let go at once, the held-current disable from 1 is 7.4 ps at
       1.8 V and 4.0 ps at 1.2 V, while the move of Z toward the weak pull, less its drift,
       is 164 and 522 ps, because the charge that the turning-off pfet puts on Z must first
       be carried away by microamperes. No output stage of four tried agreed within 20
       percent, so the disable from 1 was left out of every written library (A26). The kit's
       ebufn_1 disable tables move by at most 5 ps over a 28-fold load range and go negative
       at slow slews, which a current measure can do and a move of Z against a load cannot.
     - high
     - The held-current definition stays, and the check simulates every disable table again
       in a deck of its own on that definition (templates/three_state_held.sp): at a grid
       point, at a point between grid points in both axes and at one in the last interval of
       each axis, against the written Liberty table interpolated bilinearly, within 5 percent
       or 2 ps. A table that misses is left out and listed with its worst error. The pull
       move and the kit's tables are reported beside the tables and gate nothing. All 14
       tables pass (worst -1.75 ps of 3.62 ps allowed, the 1.8 V cell_rise between points),
       and the disable from 1 is written again.
     - ``serviceage check three-state`` in ``make libs`` and CI (working tree of 5ef8c80 on
       the tables of commit 5ef8c80); tests/test_three_state.py (swapped and doubled tables,
       each side of the bound, a missing and a garbled table, the interpolation off the grid
       and in the last interval, the worst point in every order); ``python
       tools/disable_kit_table.py`` (results notes, Three-state cell). The same check judges each
       table's transition at the same points, and all 14 pass (worst +1.28 ps of 2 ps
       allowed, the w75 rise_transition between points, ``serviceage check three-state`` on
       the working tree of 0901c6b), with tests for a doubled, a garbled and a missing
       transition table, each side of the bound, the worst over delay and transition in both
       orders and the greatest transition over states.
   * - V3
     - Nothing checked the stress assignment end to end. A swap of the aggressive and
       complementary columns gives sa_inv_1's pfet 12.0 mV and its nfet 35.3 mV at w98, every
       derate stays above 1, and a magnitude check that reads the same stress file agrees.
     - high
     - A class table written by hand from the topology of sa_inv_1, sa_nand2_1 and sa_ebufn_1
       with every input low (tests/cases/bti/hand_classes.csv). ``serviceage check
       stress-classes`` holds their stress files at every aged corner built to those classes
       and to the Table I values of the corner's row, read from an excerpt of the reference's
       text and not from config/workloads.csv. At w98 the derate-magnitude check also runs the
       greatest cell_rise and cell_fall derate of those cells with shifts from the hand table
       and Table I.
     - ``serviceage check stress-classes`` and ``serviceage check derate-magnitude`` in ``make
       libs`` and CI; tests/test_stress_classes.py (swapped columns, a wrong workload row, a
       misclassified and a missing instance, a garbled hand table).
   * - A1
     - The plan stores cached measurements through joblib.Memory, which keys on the call's
       arguments and cannot follow a deck's includes.
     - low
     - The runner keys each run on the SHA-256 of the deck text and every included file and
       stores the parsed measures as build/cache/KEY.json itself. joblib's loky pool still
       runs the decks.
     - tests/test_runner.py (key changes with an included file).
   * - A2
     - hd's 1.8 V slew axis stops at 1.5 ns, but sa_inv_1's output rises in 1.93 ns at its
       last load (``serviceage check slew-axis``, commit cc5117c), so a 1.5 ns axis breaks the
       slew-axis rule at 1.8 V too.
     - high
     - The 1.8 V slew axis runs to 2 ns.
     - ``serviceage check slew-axis``, which found it on the first build.
   * - A3
     - The runner passed a mistyped control command (``no such command``), could not key a
       deck that loads a ``.lib FILE SECTION``, and would key a relative include against one
       folder while ngspice read it from another.
     - medium
     - The error pattern takes ``no such command``; ``.lib`` lines with a section name their
       file; a relative include in a deck is an error.
     - tests/test_runner.py.
   * - A4
     - The kit's binned models are not named after their flavour (nshort_model.N,
       phighvt_model.N), so the flavours cannot be read from model names.
     - low
     - Flavours are the ``.subckt`` names containing ``_01v8`` in continuous/models_fet.spice
       that hold binned models, and the polarity is their nmos or pmos type.
     - tests/test_sweeps.py (flavours read from the kit; nfet_01v8_hvt and an unknown flavour
       fail listing them).
   * - A5
     - Sweeps return arrays, which the runner only cached as measures, and a worker's run
       folder is shared between decks, so a data file left by an earlier deck could be read as
       the current one's.
     - medium
     - A deck names each ``wrdata`` file and its row count. The runner deletes these files
       before each run, reads them afterwards, raises on a missing file, a wrong row count or a
       NaN, and caches the columns with the measures.
     - tests/test_runner.py; tests/test_sweeps.py.
   * - A6
     - Fitted from the constant-current Vt plus 0.1 V and unweighted, the alpha-power law puts
       the fitted Vt of nfet_01v8 on the first point of the range (0.699 V at 1 um and 1.8 V),
       so alpha is not a free minimum (``serviceage vt`` before commit 3edbb1d).
     - medium
     - The range starts 0.2 V above the constant-current Vt, and a parameter that ends on its
       bound is an error.
     - tests/test_vt.py.
   * - A7
     - Alpha and Vt of the alpha-power law depend on the range and weighting. For nfet_01v8 at
       1 um and 1.8 V alpha is 1.30 with a 0.1 V margin, 1.17 with 0.2 V and 1.55 with
       relative weights. The derate-sense bound alpha * dVt / (VDD - Vt) stands for
       d ln Id / dVgs at VDD. At 1.2 V the fit's value is within 1 to 4 percent of the
       sweep's last step (nfet_01v8 3.05 against 2.92 per volt), at 1.8 V up to 23 percent
       high (pfet_01v8_lvt 1.14 against 0.93 per volt), from the fits of ``serviceage vt`` at
       commit 3edbb1d.
     - low
     - The first-order checks use the 1.2 V fit; build/report/vt.md and fits.json give both.
     - build/report/vt.md.
   * - A8
     - At 5 mV steps the two highest gm points of a curve can differ by 1.2e-6 relative
       (nfet_01v8 at 1 um, 25 C, 0.05 V, sweep of commit cd938d5), because the peak falls
       between grid points, so a
       test on exact equality never fires and a loose one fires on a flat top.
     - low
     - Adjacent top points are one maximum. Separate maxima within 1e-8 are ambiguous, and a
       maximum at the end of the sweep is an error.
     - tests/test_vt.py (equal maxima, the higher first, the higher second, the end of the
       sweep).
   * - A9
     - pfet_01v8_lvt at 110 C leaks 0.80 of its constant-current target at Vgs = 0 (0.42/0.35,
       1.8 V), so its constant-current Vt at 1.8 V is 16 mV (``serviceage vt``, commit
       3edbb1d). A hotter corner would lose the
       crossing.
     - medium
     - A curve above its target at its first point stops ``serviceage vt``, and vt.md lists
       every curve above a tenth of its target.
     - tests/test_vt.py; build/report/vt.md.
   * - A10
     - The shift proof sweeps single devices, so it shows that the wrapper shifts Vt by the
       requested amount, not that an aged netlist carries the right shift on each instance.
     - medium
     - The per-instance shifts are read from stress/CORNER/CELL.csv, and the derate of
       sa_inv_1 is compared with hand-placed gate sources (S1).
     - tests/test_shift_proof.py and ``serviceage shift-proof`` in CI for the wrapper;
       ``serviceage check derate-magnitude`` for the netlist.
   * - A11
     - The superposition first restarted the recovery of the whole shift at every step, even
       when the level did not fall. Two equal one-year steps at the w98 prefactor gave
       27.3 mV against 30.5 mV for one two-year step (by hand from the model of commit
       a91e6f9), and with a recovery reference of 1 us
       any step of 1e4 s or more erased all earlier shift.
     - medium
     - A step down releases the stressed shift to recover on its own clock and starts a fresh
       component. A step up carries the stressed shift on from its equivalent stress time.
     - tests/test_bti_model.py (term by term over a step down and a step up; a level split
       into two steps changes nothing).
   * - A12
     - The cache key did not cover the init file, the ngspice version or the parse rules, so
       a result stored before a parse rule changed came back after it, and a truncated cache
       entry raised instead of running again. The own kit-median check raised on a kit value
       at or below zero, which inv_4's cell_fall in the kit's tt_025C_1v80 Liberty has at
       1.5 ns, while signoff counts such
       entries. Measured transitions were not divided by the slew derate, which is 1.0 in hd.
     - medium
     - The key hashes a cache version, the init file and ngspice's version; an unreadable
       entry is run again. The kit median uses signoff's measure, |ours - kit| over the
       larger of |kit| and 1e-15. Transitions are divided by the derate.
     - tests/test_runner.py; tests/test_kit_median.py.
   * - A13
     - At an aged corner the slowest side state of a point need not be the fresh one, so a
       ratio of the tables without ``when`` could compare two states. The wrapper passes only
       w and l to the kit's subcircuit.
     - medium
     - Derates are formed state by state (doc/method.rst). The aged-netlist writer refuses an
       instance with any other parameter.
     - ``plan:study:derates``; tests/test_stress.py (an instance with a drain area is
       refused).
   * - A14
     - On the load axes of the first rule the grid study missed on two new cells: sa_inv_4
       8 of 440 midpoints at 1.8 V (worst -25.18 ps of 21.27 ps allowed, cell_fall at
       1.875 ns and 0.1143 pF) and 1 of 480 at 1.2 V, sa_mux2_1 10 of 1760 at 1.8 V (worst
       +6.45 ps of 4.03 ps, rise_transition at 1.875 ns and 0.0046 pF). sa_nor3_1 and
       sa_a22oi_1 had none.
     - medium
     - Two loads more on sa_inv_4's axis and one on sa_mux2_1's, in the intervals that missed.
       sa_mux2_1 still missed 8 of 1936 with its extra load: two of its side states reach X
       within 0.1 ps of each other with transitions 13 ps apart, and the transition table,
       taken from the slowest state, jumped where they traded places. Each table now holds
       the greatest transition over the side states, as it holds the greatest delay (A21).
     - ``serviceage grid-study`` at commit e68dcc0, no miss in 14,352 midpoints of six cells
       at both fresh corners, recorded in config/cells.toml; signoff's arcs check in CI.
   * - A15
     - The second simulation of the input capacitance (an AC run at 1 kHz at each input level,
       integrated over the swing) lets a stacked internal node follow the input through
       subthreshold current, which the transient window does not wait for. The reference is
       high by a different amount on each cell, and sa_a22oi_1's A2 fall at 1.2 V is 2.30
       percent below it, past the 2 percent bound. sa_ebufn_1's Z falling with the stage off
       was 5.30 and 8.91 percent below it at 1.8 and 1.2 V: the node between the output pfets
       followed Z down only to a threshold above ground in the transient. The reading review added that both edges
       meet one quasi-static reference, so the check cannot see a swap of rise and fall,
       which differ by less than the bound in our tables.
     - low
     - The bound stays and the written figures stay as measured. The A2 item stood on
       signoff/pending with its figure until the reference changed (A50). sa_ebufn_1's rows went with its stranded node (A39): Z now agrees
       within 0.2 percent at both corners (``make libs``, commit 646f98e). A
       frequency set from the transient window was weighed and not taken: a scratch run of
       the same deck at 100 MHz gave 1.54 fF, as the output no longer follows. A swap of the
       edges is covered where it could happen, in the measurement and the writer.
     - ``serviceage check input-cap`` in ``make libs``; tests/test_input_cap.py;
       tests/test_characterise.py (unequal rise and fall charges land on their own
       attributes); tests/test_liberty_writer.py (round trip of unequal figures).
   * - A16
     - Our devices carry only W and L, so drains and sources have no junction capacitance.
       Every cell's falls are 6 to 21 percent faster than the kit's, and four of six cells
       miss the 10 percent goal (all pass the 25 percent bound). With diffusion areas
       sa_inv_4 comes within 4 percent on every table; sa_inv_1's rise stays 21 to 24
       percent slow either way.
     - medium
     - None yet: the gate-source wrapper passes only W and L, and the aged-netlist writer is to
       refuse other parameters (A13). Adding diffusion needs both changed together.
     - tools/diffusion_study.py (results notes, Kit comparison); ``serviceage check kit-median``.
   * - A17
     - sa_mux2_1 and sa_ebufn_1 cost 169 and 189 ms a transient at 1.2 V against 49.5 ms for
       sa_a22oi_1 (the side-by-side run named below). A buffered output switches in tens of
       picoseconds even under a 10 ns ramp. The maximum step, a fortieth of that edge, held
       over the whole window, and the window ran on for two expected delays and six
       transitions after the edge. The aged corners repeat the cost.
     - medium
     - Each delay and transition point stops once its input has passed 50 percent and its
       output its last slew threshold. Where the run to there would take more than 1000
       maximum steps, the step limit is a fiftieth of the window until the output has moved a
       tenth of VDD, and the point runs at trtol 0.005. sa_mux2_1 and sa_ebufn_1 now cost
       45.1 and 79.0 ms a transient against 20.4 ms for sa_a22oi_1 at 1.2 V (43.1, 70.9 and
       16.7 ms at 1.8 V), 2.2 and 3.9 times (2.6 and 4.2 at 1.8 V), short of the 1.5 times
       asked for, because the stop also cut sa_a22oi_1 by 2.4 times. What is left is
       ngspice's own step control: 323 and 706 timepoints a transient against 220, at 98 and
       97 us against 78 us. sa_ebufn_1's disable points keep their whole window (2967
       timepoints each) because their last crossing counts, and its enable points run through
       the 1 ns hold before each edge (796 each). A 20 ps step limit put sa_mux2_1's
       slowest-ramp point 0.39 percent off, a lead-in at trtol 0.15 moved a delay by -0.32
       and a transition by +0.92 percent, and trtol 0.001 with a raised limit was slower than
       the stop alone, so none was taken. No table of the eight cells at both fresh corners
       moved by more than 0.138 ps (0.12 percent), nor by more than 0.22 ps (0.12 percent) at
       w98; sa_inv_1, sa_inv_4, sa_nand2_1, sa_nor3_1 and sa_a22oi_1 are bit for bit the same.
       The enable points have run without a lead-in since row A66, and the deck CPU of the cold
       ``serviceage libs`` of each kit at 6fb53ae gives sa_mux2_1 and sa_ebufn_1 2.30 and 4.54 times sa_a22oi_1's cost a
       transient at 1.8 V and 2.06 and 4.01 times at 1.2 V; on sg13g2 sa_mux2_1 and sa_ebufn_2
       cost 3.03 and 5.83 times at typ_1p20V_25C. An enable point's time goes to the pull's
       1 ps edges (about 100 timepoints each) and, on a slow ramp with a light load, to the ramp
       itself (5649 timepoints at 10 ns and 0.5 fF). A lead-in that began at the enable ramp,
       the run having started at LEAD_TRTOL, cut the CPU of sa_ebufn_1's enable points at 1.2 V
       by 9 percent and moved a transition by 0.45 ps, and lifting the step limit over the
       1 ns hold saved nothing, so neither was taken (scratch runs on the tree of 9e9f573, not
       committed).
     - tests/test_decks.py (the rule before against the new one at the fastest, the slowest
       and the slow-ramp light-load point of each arc of the eight cells at tt_025C_1v20; the
       lead-in on either side of its limit; an output that never moves; stop conditions
       deleted by number); the side-by-side run and the grid check of sa_mux2_1 and
       sa_ebufn_1 at 1.2 V in the results notes, Budgets.
   * - A18
     - A garbled config/cells.toml ended in a Python traceback that did not name the file,
       and with PDK_ROOT unset ``serviceage characterise`` printed a traceback.
     - low
     - Every configuration, header and table is read through one reader that names the file
       and the line and column or the table, and the command line prints any such error as
       one line with a non-zero exit. An unset variable is named with the file that was looked
       for.
     - tests/test_config.py, tests/test_header.py, tests/test_liberty_writer.py.
   * - A19
     - ``make libs`` with nothing changed took 11.5 s: seven Python start-ups, the lmfit import
       and fits on every run, and a cache key that walked and reread the 118 model files for
       every deck.
     - low
     - ``serviceage libs`` runs the chain in one process and prints each stage's time. Keys
       are taken once per batch with each file read once, fits are reused when their inputs
       are the same, and lmfit is imported only to fit. An unchanged rerun takes 4.0 s.
     - tests/test_runner.py (one read per file, no pool for a cached batch), tests/test_vt.py
       (stored fits); results notes, Budgets.
   * - A20
     - The 1.8 V slew axis ends 70 ps past the largest output transition: sa_a22oi_1 rising
       from B2 at its last load, 1.930 ns against 2 ns.
     - low
     - None needed while it holds.
     - ``serviceage check slew-axis`` on every written library in ``make libs``.
   * - A21
     - A table without ``when`` took the transition of the delay-slowest side state, so it
       jumped wherever two states with equal delays and unequal transitions traded places,
       and no grid could hold the bound there.
     - medium
     - Each table holds the greatest value over the side states at each point, delay and
       transition each on its own. signoff's arcs check reports ngspice as the range over the
       sensitising states and accepts a table within its bound of that range. The derates
       stay formed state by state (doc/method.rst).
     - tests/test_characterise.py (the greatest taken in both orders of two states); the
       grid study at commit e68dcc0; signoff's arcs check in CI.
   * - A22
     - The peak memory stored with each run came from wait4 on ngspice, which keeps the
       high-water mark of the worker it was forked from, so every deck read 43.5 MB or more.
     - medium
     - ngspice runs under GNU time, whose %M is its own peak; wait4 on time still gives the
       run's CPU time. A missing GNU time or an unreadable figure fails the run. The cache
       version was raised, so every stored run was made again.
     - tests/test_runner.py; results notes, Budgets.
   * - A23
     - A failed item of our own check that signoff/pending held stayed open at any size, and a
       row naming a check that does not read the list (the kit median, say) would have stood
       there unread.
     - medium
     - Our rows state their measured figure. An item is open only while it stays within 0.2
       points of it, and a listed item that passes or is not judged fails as stale. A row of
       any check other than the input capacitance is refused, so no accuracy gate can stand
       on the list.
     - tests/test_input_cap.py (a figure just past and just inside 0.2 points, refused rows).
   * - A24
     - With the greatest delay and the greatest transition taken each on its own, a table's
       pair can come from two states. At slow slews a wider input slew can lower the next
       stage's delay (sa_inv_1's cell_fall is negative at 1.5 ns), so the pair need not bound
       a path from above.
     - low
     - None yet; the timed paths, which compare STA with ngspice within 10 percent, are where
       it would show.
     - ``plan:study:timed-paths``.
   * - A25
     - In one process, a parsed library was reused by its path, time stamp and size, and a
       rewrite within one clock tick of the same size would have been read as the old one.
       The cached header was a mutable object shared by every stage.
     - low
     - The parse is keyed by the SHA-256 of the library's text, and the header is frozen.
     - tests/test_slew_axis.py, tests/test_header.py.
   * - A26
     - The driver-current disable time and the second simulation disagree on sa_ebufn_1's
       disable from 1. In the first version, whose TE_B pfet at the rail took the pin itself,
       the ramp on TE_B coupled into the stage for its whole length and held the current at
       a held Z above a tenth: +156.6 percent at tt_025C_1v80 and +42.7 percent at
       tt_025C_1v20 against a bound of 20 percent. Its written disable from 1 went from +442 ps
       at 1 ns to -2580 ps at 10 ns at 1.2 V, with 90 grid-study misses (``make libs`` and
       ``serviceage grid-study``, commits 8a9bc33 and 429095a). In the clocked stage of A39 the
       written times rise steadily with the slew, and the disable from 1 misses the other way:
       -52.1 percent at tt_025C_1v80, -62.0 percent at tt_025C_1v20 and -64.5 to -66.5 percent
       at the aged corners, at the middle slew. As teb turns off the pfet next to Z, that
       pfet's overlap and channel charge lift Z (to 2.10 V at 1.8 V and 0.5 fF in a scratch
       run), and the pull, which holds the enabled level 1 percent off the rail, needs some
       150 ps to carry that charge away. The held-current measure of S3 does not count that
       time. With the enable inverters replaced by ideal edges that switch together, the held
       current falls to a tenth within 7.4 ps and the second simulation still reads 164.0 ps
       at 1.8 V (4.0 and 522.3 ps at 1.2 V), and the disable from 0 then misses too. The
       reading review found a second limit: the check runs at one point, and the disable from
       0 agrees there through the order of the enable edges. At every slew of the axis it
       misses at the fast end (-42.2 percent at 0.01 ns and 1.8 V, -42.7 percent at 1.2 V) and
       at 2 ns at 1.8 V (+24.0 percent).
     - high
     - Closed by T2. The second simulation timed the pull carrying the lift away, not the
       driver, so it became a study that is printed beside the verdicts and gates nothing.
       Earlier attempts to make the two agree all missed: a pull that holds the level 2
       percent off the rail gave -30.6 and -37.3 percent for the disable from 1 and +23.5 and
       +21.8 percent for the disable from 0 at the fresh corners (a scratch run of the former
       check at 1 ns and 1.2 V, not committed). The disable tables are now checked like every
       other table, by the held-current check of the same definition at three points per
       table: a grid point, a point between grid points in both axes and one in the last
       interval of each axis, within 5 percent or 2 ps, at every corner. All 14 tables pass,
       the disable from 1 included, so the rows
       ``check:three-state-disable:sa_ebufn_1/cell_fall/*`` are off signoff/pending and the
       cell_fall and fall_transition of the disable arc are written again. The second limit
       is gone with the one-point check.
     - ``serviceage check three-state`` at every corner in ``make libs`` and CI (working tree
       of 5ef8c80 on the tables of commit 5ef8c80, results notes, Three-state cell);
       tests/test_three_state.py; the study by ``tools/kick_study.py`` and ``tools/kick_study.py
       --every-slew`` at commit 646f98e.
   * - A27
     - Enable points that started from a settled operating point, with Z held at the other
       rail, gave a fall transition of sa_ebufn_1 at 1.2 V, 2 ns and 0.5 fF 5.6 percent below
       signoff's run, which reaches the other rail by a disable and a pull, past the arcs
       check's bound.
     - high
     - Each enable point starts enabled, disables in 10 ps, holds Z at the other rail for 1 ns
       and lets go 10 ps before the ramp; the same point is then 0.85 percent below signoff's.
     - signoff's arcs check in CI (all items of sa_ebufn_1 pass at both fresh corners).
   * - A28
     - The stage current of a disable point could cross its tenth early, by coupling through
       the stage, and the next point's window, taken from that neighbour, was then too short
       to hold the real crossing (sa_ebufn_1 at 1.2 V, 0.0215 ns, stopped the stage).
     - medium
     - The last crossing counts, and a disable point's window runs at least 1 ns past its ramp.
     - ``make libs`` at both fresh corners.
   * - A29
     - OpenSTA warns of a three_state_disable arc without transition tables, which fails
       signoff's liberty check; a disabled output has no edge of its own to measure.
     - medium
     - The arc's transition tables hold the 90 to 10 percent fall time of the held stage's
       current, a measured figure, and doc/method.rst says so.
     - signoff's liberty check in CI; tests/test_characterise.py.
   * - A30
     - The full build, seven cells at seven corners, took 4951 CPU-s (``make libs`` at commit
       158b065, sharing the machine with another run), which cannot end with signoff and the
       tests within 60 minutes on two cores.
     - high
     - CI builds every cell at the fresh corners and a fixed sample of five cells, named in
       config/cells.toml, at the aged corners. sa_a22oi_1 and sa_mux2_1 at the aged corners
       are left to the full build, whose signoff run the results notes name.
     - The stage times of ``bash .ci/run``; results notes, Aged corners and Budgets.
   * - A31
     - signoff fails a pending row under which nothing fails, so rows for the cells that CI
       leaves out would fail the full build's run.
     - medium
     - signoff/serviceage.toml names itself serviceage-$build, CI runs it with
       ``-D build=sample``, and those rows are keyed serviceage-sample.
     - ``signoff run signoff/serviceage.toml`` on the full build (PASS) and in CI (OPEN only
       on the rows of the sample).
   * - A32
     - The stress class of a device in a series stack depends on which end the netlist calls
       its source: with inputs low, the upper nfet of sa_nand2_1 has its netlist source on the
       inner node.
     - low
     - Vgs is taken to the lower end of an nfet's channel and the higher end of a pfet's, as
       the channel sees it.
     - tests/test_stress.py (sa_inv_1 and sa_nand2_1 by hand, a gate just past VDD / 2 on
       each side for both polarities).
   * - A33
     - With a ratio formed down to a fresh delay of a tenth of the slew, the greatest fall
       derates of the single-stage cells sit at the slowest ramp and least load: sa_inv_1's is
       1.157 at w98, at 10 ns and 0.5 fF, where a 12 mV nfet shift moves the point of the ramp
       at which the cell switches by 0.16 ns. The derate-sense check fails 25 such verdicts,
       3.4 to 4.4 times the first order. The share was raised to a quarter once, after the
       check had failed; the reading review found that this eased the check and made the
       derate file optimistic at the points it then excluded, and the change was taken back.
     - medium
     - Closed by T1. The share stays a tenth and the derate file keeps the greatest ratio.
       The band was the wrong reference, not the tables: the sense check now tests the sign
       and reports the first order beside it, and the derate-magnitude check simulates every
       written derate again with the check's own gate sources. The 25 rows left
       signoff/pending, and the five cells' rising input is in the Tcl again.
     - ``serviceage check derate-sense`` and ``serviceage check derate-magnitude`` in ``make
       libs`` and CI; tests/test_derate.py.
   * - A34
     - A fault planted in a copy of the project ran the original package: the editable
       install maps ``serviceage`` to the source tree it was installed from, and the console
       script finds it there.
     - medium
     - The fault entries call ``make fault-build`` and the checks through
       ``python -m serviceage.cli`` from the copy's root, where the copy's package comes first.
     - signoff's faults check in CI.
   * - A35
     - CI never runs signoff on sa_a22oi_1 and sa_mux2_1 at the aged corners: only the full
       build does, and the rows of the sample stood under a pattern that would also have
       covered the _in1 corners once they exist.
     - medium
     - The sample is the one the issue allows, fixed in config/cells.toml, and the full
       build's signoff run is named in the results notes. The rows now name the _in0 corners only.
       Keeping build/cache between CI runs, or a second CI job for the two cells, would close
       it, and neither is in this project's hands.
     - The rows ``serviceage-sample:liberty:*/tt_025C_1v20_5y_*_in0/present``.
   * - A36
     - The disable arc of sa_ebufn_1, whose measure fails its own check (A26), fed the derate
       file under TE_B rising and could set the derate of A rising on the same cell.
     - medium
     - Its points gave no ratio until A26 closed. With the held-current check of T2 passing
       both disable tables at every corner, the arc gives ratios again, both tables under TE_B
       rising, and the derate-sense and derate-magnitude checks judge them like every other
       arc. A disable table that stands on signoff/pending leaves the edge of TE_B rising out
       of the Tcl.
     - tests/test_derate.py; tests/test_cli.py (a listed disable table leaves its derate out);
       tests/test_sta_derate.py (A rising takes the greatest of the A arc and both disable
       tables).
   * - A37
     - The OpenSTA derate test read its expected factors from the Tcl file under test, so a
       writer that mapped edges wrongly would still have passed it.
     - low
     - The test takes each factor from the CSV's ratios, mapped to input edges by hand.
     - tests/test_sta_derate.py.
   * - A38
     - The derate rows dropped a fresh arc, state or edge that the aged tables lacked without a
       word, and the magnitude check took its point by index, so a new axis would have moved it.
     - low
     - The arcs, states and edges must be the same on both sides, and the magnitude point is
       found by its value, 1 ns and 5.8262 fF, or the check fails.
     - tests/test_derate.py.

   * - A39
     - The first sa_ebufn_1 had the TE_B pfet at the rail driven by the pin, so a slow ramp on
       TE_B coupled into the output stage for its whole length (A26), and with the stage off
       and A high the node between the output pfets followed a falling Z only down to a
       threshold above ground (A15, 5.30 and 8.91 percent).
     - medium
     - A clocked output stage: the devices of !A at the rails, and the enable devices next to Z
       on te = !TE_B and teb = !te, so only internal edges reach the stage and the off devices
       cut Z from every inner node. The A to Z stack and its sizes are unchanged. The cost is
       a slower enable to 1, two inverters deep. Two other stages were run as scratch and not
       kept: a gated one, where a nand and a nor drive single output devices (Z at 0.31 fF,
       disable from 1 -33.7 percent at 1.8 V), and the first stack with its rail pfet on an
       internal edge (-51.5 percent); neither brought the disable from 1 within its bound.
     - signoff's arcs check in CI and on the full build (all items of sa_ebufn_1 pass at every
       corner); ``serviceage check input-cap`` (commit 646f98e); ``serviceage grid-study`` at
       tt_025C_1v80, tt_025C_1v20 and w98 (A41).
   * - A40
     - A table or derate whose own check missed was still written: sa_ebufn_1's disable from
       1 in every library, and the fall derates of five cells in the derate files, against the
       rule that a part whose model misses is left out of what is written and listed.
     - high
     - ``serviceage liberty`` leaves out each disable table, with its transition, that
       signoff/pending lists as missing the three-state disable check, and ``serviceage
       derate`` leaves out the Tcl line of each input edge that a listed derate-sense miss
       falls under, with a comment that names the row, the greatest measured ratio and the
       aged library. OpenSTA then applies no derate to that edge, so the derate file times it
       fresh, optimistic by that ratio (up to 30.4 percent, sa_inv_1 at w75); the results notes say
       so and says to time those cells with the aged library. The CSV and the tables keep
       every figure, so both checks still judge them, and a listed row that passes fails as
       stale. The rule stays. Since the checks of T1 and T2 no list row stands for a
       disable table or a derate, so every library holds both disable tables and every Tcl
       file both edges of every cell; a listed disable table now also leaves its derate out.
     - tests/test_liberty_writer.py (either table listed, both, another cell's);
       tests/test_derate.py (a listed arc of either size under a two-arc edge, a miss of
       another cell or edge, the Tcl comment with the ratio); tests/test_cli.py (rows of
       another corner, garbled or unknown items refused, comments only for the library's
       cells); tests/test_three_state.py (written tables against the measured ones and the
       list); tests/test_sta_derate.py (a left-out edge times at its fresh delay, and OpenSTA
       reads the 1.2 V library with half a disable arc with no warning); signoff's liberty
       check on the full build.
   * - A41
     - The grid study on the clocked sa_ebufn_1 missed between points at tt_025C_1v20: 11 of
       1440 midpoints on the disable rise_transition at 0.1577 ns (+3.49 ps of 2.00 ps), and,
       with that slew added, 1 of 1560 on the enable fall_transition at 0.7321 ns (+2.55 ps of
       2.25 ps). Both tables bend where the internal edge stops setting them and the ramp
       starts to (``serviceage grid-study``, commits 720da20 and 5b3032f).
     - medium
     - The 1.2 V slew axis gains 0.15772 and 0.73208 ns, for every 1.2 V corner, so it has 15
       slews. The middle slew of that axis, where the three-state check and the capacitance
       series run, moves from 1 ns to 0.73208 ns, and the pending rows of the disable from 1
       were measured again there.
     - ``serviceage grid-study`` at tt_025C_1v20 and w98 on every cell (config/cells.toml,
       the comment above the axes).
   * - A42
     - The reading review of A39 and A40 found that the left-out comment of sa_ebufn_1 went
       into the sa_inv_1 sample libraries too, which would have failed signoff's rebuilt
       check; that nothing judged the written disable tables any more once the check read
       the characterised ones; that a garbled or unknown pending item was unpacked without a
       check, so a typo could keep a part in; that dropping a derate line times its edge
       fresh, which no document said; and that the disable from 0 agrees at the check's point
       only (A26).
     - high
     - Comments of left-out parts go only into libraries that hold the cell. The three-state
       check reads each written library and fails on a listed table that is written, an
       unlisted one that is not, or a written figure that differs from the characterised
       one. Pending items are split by their fields and checked against the known cells,
       corners, tables and senses, and a row that fails is refused with its item. The Tcl
       comment and the results notes give the measured ratio of each left-out edge.
     - tests/test_cli.py; tests/test_three_state.py; tests/test_derate.py; signoff's rebuilt
       check in CI.
   * - A43
     - A library without a buffer cannot be mapped. ABC's mapper stops with "Current library
       is not available" on our library, and on the kit's own inv_1 and nand2_1 alone, while
       the kit's buf_1 added to them lets both map (W1 of the plan's review). With the Yosys
       of this machine the same libraries end with ``ABC failed with status B``.
     - high
     - sa_buf_1 (X = A, counterpart buf_1) joins the cell set at every corner and CI's aged
       sample. It is two inverters, the output one at the kit's nfet 0.52 and pfet hvt 0.79
       and the first at nfet 0.42 and pfet hvt 0.64, which keeps its median against the kit
       at 10.00 percent. The two new sizes are swept, so the threshold fits cover them.
     - On the full build of commit 5ef8c80 with the cell added by the working tree of
       0901c6b: ``signoff run signoff/serviceage.toml`` (SIGNOFF PASS, all 91 items of the
       cell), ``signoff run signoff/counterparts.toml`` and ``serviceage check kit-median``,
       the derate-sense, derate-magnitude, input-capacitance and slew-axis checks, and
       ``serviceage synth`` at the seven corners; ``serviceage grid-study`` (config/cells.toml,
       the cell's row); tests/test_sweeps.py (every size of cells/ is swept).
   * - A44
     - ABC could not read any written library. Its Liberty reader asserts
       (``Vec_FltSize(vIndex2) == Vec_FltSize(vInd2)``) on a table whose index_2 differs in
       length from its template's, and sa_inv_4 (13 loads) and sa_mux2_1 (12 loads) were
       written under the one 11-load delay_template, so Yosys stopped with status 6 at every
       corner. OpenSTA and ``read_liberty`` accept the file, so signoff's reading did not see
       it (W2 of the plan's review).
     - high
     - The writer emits one lu_table_template per table size, delay_template_SxL for S slews
       and L loads, and every table names the template of its size. ``serviceage synth``
       compares every table with its template before ABC reads the library and fails with one
       line on a table of another size. The committed samples were written again for the new
       template name.
     - tests/test_liberty_writer.py (a template per size); tests/test_synth.py (a library of
       three table sizes mapped through ``abc -liberty`` and proved, and tables longer, shorter
       or under a missing template caught); ``serviceage synth`` in ``make libs`` and CI. On
       the libraries written by the working tree of 0901c6b from the full build of commit
       5ef8c80, ABC reads every corner and the design maps, proves and simulates equal at all
       seven (results notes, Synthesis with Yosys).
   * - A45
     - Bad inputs that a new user would try were taken without a word or gave a traceback: a
       cache entry that is valid JSON but lacks a measure (a KeyError on every rerun), an extra
       field in config/workloads.csv, a quoted number such as ``vdd = "1.8"`` in
       config/corners.toml, a stale netlist (``serviceage characterise`` alone ran on the
       netlists in build/ after cells/ changed), a stress-file error that named row 3 for line
       4, a missing kit header that named neither config/cells.toml nor its key, and a
       config/bti.toml that no stage read. A library rewritten in place could also be read
       half-written by a check.
     - medium
     - A cache entry without every measure and data file of its deck is dropped and the deck
       runs again. Libraries, Tcl, CSV files and netlists are written to a temporary file and
       renamed. Every number of the configuration files must be a number, and a CSV row must
       hold exactly its fields, each refused with one line naming the file and place. The
       stress stage records the digest of cells/CELL.spice, the netlist stage records it and
       the stress file's, and every stage that simulates a build netlist compares them with
       the files as they are and names the stage to run again. CSV errors give the file's
       line. The stress stage reads config/bti.toml and stops where a key is missing or its
       lifetime and supply are not the five years at 1.2 V of Table I.
     - tests/test_runner.py, tests/test_files.py, tests/test_config.py, tests/test_bti_model.py,
       tests/test_netlist.py (a changed cell file stops characterisation, an unchanged one
       runs), tests/test_header.py.
   * - A46
     - The reading review of T1, T2, V3 and A45 found that the chain's derate-sense stage read
       a --cell option that the chain does not pass, so ``make libs`` would stop there with a
       traceback; that the derate CSV reader took any table, type or sense, and a misspelt
       table was judged as a fall; that the magnitude runs skipped the characteriser's guards
       on the enabled level and the held current, and a zero fresh delay raised a division
       error; that a disable table left out of the fresh 1.2 V library, which the Tcl is
       written for, did not leave its derate out; that the disable arc's transition tables
       were written again with nothing to simulate them; that ``check stress-classes --cell``
       always failed; and that the README, A33 and A40 still described the band of a factor
       of 3.
     - high
     - The check stages take their cells and corners through one helper that defaults to
       all. Unknown fields of the derate CSV are refused with the file's line. The magnitude
       runs pass the characteriser's level and current guards, and a run without a positive
       fresh delay fails with its reason. Listed disable tables of the fresh corner leave the
       derate out too. The held-current check times the transition tables as well, at the
       same points and bound (T2). The stress-class check judges the hand cells asked for.
       The documents were brought up to date.
     - tests/test_cli.py (the chain's values reach every check stage, a listed fresh disable
       table); tests/test_derate.py (unknown fields, no fresh delay, the hand runs' greatest
       in both orders, the fresh and aged decks paired, listed and stale magnitude rows);
       tests/test_three_state.py (transition tables); tests/test_stress_classes.py.
   * - A47
     - V1 and V4 of the plan's review. Paths through TE_B and the mux select time edges that a
       transistor deck cannot make: OpenSTA times a rising TE_B through the disable arc while Z
       keeps its level, reports a falling TE_B with A tied to 0 as Z rising, and times a select
       with A0 = 0 and A1 = 1 through its positive_unate half on both edges of S. And the aged
       path gate had no library in CI, which built sa_a22oi_1 and sa_mux2_1 at no aged corner,
       so ``link_design`` would fail there.
     - high
     - The enable path times only a falling TE_B. Its deck holds Z at the rail opposite to A's
       tie and lets go 10 ps before the edge, as the characterisation does, and OpenSTA reports
       the Z edge that the tie gives. The deck works out every net's edge from the cells'
       functions, refuses a rising enable, and the gate stops where OpenSTA reports another
       output edge. The chain has two muxes with opposite data ties, so each half of the select
       is timed on both edges of S. CI builds every cell at w98 (``full_corners`` of
       ``[aged_sample]``) and gates the paths at both fresh corners and w98. The full build
       gates all seven corners. The pending rows of the two cells name the four other aged
       corners one by one.
     - tests/test_paths_deck.py (a rising enable refused, the pull and Z's level within 2
       percent when the enable starts, the output edges, the ties of both muxes);
       tests/test_paths_gate.py (the output edge of OpenSTA against ngspice);
       tests/test_cli.py (every cell at w98 under ``--aged-sample``); ``serviceage paths`` on
       the full build (results notes, Timed paths).
   * - V5
     - The ring's df/f had no check that can catch a factor of 2. A ring deck that included the
       fresh netlist at w98 (df/f 0), or doubled shifts, could still pass the period against
       OpenSTA's within 10 percent. With the figures of the full build of ec77f7b the fresh
       ring's period is 9.25 percent from OpenSTA's w98 period, inside the bound. Doubled
       shifts were not run.
     - medium
     - At w98 the ring is simulated twice more on cells/sa_inv_1.spice with a DC source in
       series with each gate, placed by the stage itself at the Table I shifts of the hand
       class table, once at zero and once at the shifts. Their df/f must agree with the
       reported w98 df/f within 10 percent of the hand df/f, and a miss fails the stage.
     - ``serviceage ring``, a stage of ``serviceage libs``, on a copy of the full build of
       ec77f7b (working tree of ec77f7b): -13.035 percent reported and by hand, an error of
       +0.00 percent (results notes, Ring oscillator); tests/test_ring.py (a patch that includes the
       fresh netlist at every corner passes the STA comparison and fails the hand check at
       +100 percent, on recorded measures; the bound just inside and past in both signs).
   * - V2
     - Yosys loses the three-state buffer and cannot prove it. ``synth`` folds ``assign y = en ?
       a : 'z`` into ``assign y = a``; with the buffer kept, ``equiv_simple`` stops on
       ``$tribuf`` and ``write_smt2`` rejects it, so the proof is never reached.
     - high
     - synth/map.tcl runs ``tribuf`` before any optimisation and maps each ``$_TBUF_`` onto
       sa_ebufn_1. Before the proof, the RTL and the mapped netlist pass one shared techmap
       (synth/split_map.v) that splits every three-state buffer into a data and an enable
       output, and the enables are proved with the logic. Icarus Verilog compares every output
       on all 256 input vectors with high impedance as a value of its own.
     - ``serviceage synth`` in ``make libs`` and CI on every written library;
       tests/test_synth.py (a netlist with one cell swapped and one with the enable inverted,
       each a patch applied to a copy, fail both the proof and the simulation).
   * - A48
     - The paths' own runs found three faults. OpenSTA's ``write_sdf`` writes the two halves of
       sa_mux2_1's select as two ``IOPATH S X`` entries with no condition, and ``read_sdf``
       gives the last to both, so the chain's SDF arrivals were 19 to 285 ps from its SPEF
       arrivals. ``write_sdf`` writes the enable of sa_ebufn_1 with two values, which
       ``read_sdf`` looks for in the places of the six-value form, so the arc stayed
       unannotated (0.41 ns against 1.47 ns). And the chain tied sa_a22oi_1's A1 and A2 low,
       while its B1 tables hold the slowest side state, A1 high and A2 low, so that stage read
       45 percent slow in OpenSTA at w98.
     - high
     - The Liberty writer gives each half of a pin written as two arcs of opposite sense an
       ``sdf_cond`` from its side state, so each ``IOPATH`` carries its ``COND``. The stage
       rewrites each enable entry of the written SDF in the six-value form before the SDF
       run, so the SDF that the project keeps is ``write_sdf``'s with those lines rewritten.
       The chain ties A1 high and A2 low.
     - tests/test_liberty_writer.py (the two conditions of a select, a half of two states
       refused); tests/test_paths_sta.py (the enable entries); ``serviceage paths`` on the full
       build, where every SDF arrival equals the SPEF one within 1 ps (results notes, Timed paths).
   * - A49
     - The reading review of the parts for W1, W2, V1, V2, V4 and V5 found that two test inputs
       (a SPEF case and the report's build tree) were hidden by .gitignore and never committed,
       so the tests failed in a clean clone; that the synthesis tools ran with no time limit;
       that the README still described the paths before the fixes of A48; that the flat
       derate took the greatest ratio of the CSV rather than of the written Tcl; that the
       stage-by-stage comparison of the paths that the documents named does not exist; that
       the ring's STA run times the first stage from the path's input slew; and that CI did
       not install ``patch``, which the tests use.
     - medium
     - The inputs were renamed or excepted in .gitignore and committed; each synthesis tool
       run fails after 600 s; the README was rewritten from the full build; the flat derate
       is the greatest value of the written Tcl, every line of which must be read; the
       documents say that the node files are kept for tracing by hand; the README names the
       ring's first-stage slew as a part of OpenSTA's 5 percent; .ci/run installs ``patch``.
     - tests/test_synth.py (a run that does not end); tests/test_paths_gate.py (the flat
       derate in both orders, a garbled and a missing Tcl); ``bash .ci/run`` on a clean clone.
   * - X1
     - The plan and the model stepped up differently. The plan said that every step starts a
       fresh power-law component, while serviceage/bti/model.py carries the stressed
       component on from its equivalent stress time at a step up. By the code, five years at
       1.2 V, an hour at 1.8 V and a step back gave 35.553 mV, 0.25 mV from the w98 corner, so
       a locked corner would have repeated w98; by the plan's words a hand case would have
       missed the code by 12.4 mV.
     - high
     - The plan now states the code's rule (release at a step down, equivalent time at a step
       up), and the field profile spends 1e5 s at 1.8 V, 10 s at 1.2 V and 1e5 s at 1.8 V
       after its five years.
     - tests/test_bti_model.py (superposition term by term, a level split in two steps);
       tests/test_dvfs.py (the six guard-band points against tests/cases/dvfs/hand_points.csv
       to 0.01 mV, a level split in two steps at 1.8 V); ``serviceage dvfs`` in ``make libs``
       and CI.
   * - X2
     - Recovery ends 1e4 s after a release with a slope of 0.1 per decade and a reference
       time of 1 us, a tenth of the first cycle profile's 1e5-s half cycle, so two of its
       corners were one corner built twice (0.003 mV apart), and no guard-band point carried
       a recovering term for a hand test to see.
     - high
     - The cycle profile steps 1000 s at 1.8 V and 100 s at 1.2 V; each profile writes one
       worst and one best corner; the hand test covers all six points, two of them with a
       recovering term (cycle_s3 keeps 20 percent, field_s4 30 percent).
     - tests/test_bti_model.py (recovery by hand, recovery clipped at zero);
       tests/test_dvfs.py (the six points by hand; a dropped recovery, one of the wrong sign
       and one in natural logarithms each miss cycle_s3 and field_s4).
   * - X3
     - A 1.8 V guard-band corner can run past the shared 1.8 V slew axis: sa_a22oi_1 rising
       from B2 at its last load (88.8 fF) with a 2 ns ramp gave 1.929 ns fresh and 2.019 ns
       with 35.3 / 12.0 mV, past the axis's 2.0 ns.
     - medium
     - The slew-axis rule holds at every DVFS corner; a miss grows the shared axis and the
       grid study runs again. The specified 1.8 V corners carry 7.1 and 14.6 mV.
     - ``serviceage check slew-axis`` on every written library (tests/test_slew_axis.py); the
       1.8 V guard-band corners stand on signoff/pending until they are built.
   * - X4
     - Rules written for the Table I corners stop the new ones: the stress-class check held
       every aged corner to the classes with every input low, the model's anchor check
       refuses every aged corner away from 1.2 V, and one shared profile file would put a
       1.8 V step on sg13g2, whose lv devices are rated to 1.5 V.
     - high
     - The hand class table carries a level column, and the stress-class check holds each
       corner to the classes of its own stressed input level; the _in1 classes of sa_inv_1,
       sa_nand2_1 and sa_ebufn_1 are worked out from their topology with every input high,
       and agree with the operating point at all five _in1 corners. The derate-magnitude
       check runs its hand-table points at w98_in1 as at w98_in0. The anchor check applies to
       the Table I corners only, and the profiles live in config/KIT/dvfs.toml with the kit's
       supplies, no step passing the devices' rated supply of config/KIT/devices.toml. The
       stress-class check holds each DVFS corner to the hand-worked shifts of its point
       (tests/cases/dvfs/hand_points.csv) within 0.01 mV, not to Table I.
     - tests/test_stress_classes.py (each corner judged by its level, the _in0 file failing
       at the _in1 corner, a table without level 1, a garbled level);
       ``serviceage check stress-classes`` in ``make libs`` and CI; tests/test_dvfs.py (a
       guard-band corner at 1.8 V passes the anchor check, a Table I corner there does not; a
       step above the rated supply or with no fresh corner stops the stage; a DVFS corner
       held to its hand-worked shifts, just inside and past 0.01 mV in both signs, and one
       carrying the Table I shifts failing).
   * - A50
     - The 1 kHz small-signal reference of A15 counted charge that arrives after the edge. On
       sa_a22oi_1's A2 fall at 1.2 V the node between the A1 and A2 nfets charges for 100 us
       after the edge and adds 1.9 points, and the 10 mV grid of the AC integral 0.33 more
       (-2.30 percent in all). No frequency stands for an edge: A2 gives 1.751, 1.703 and 1.593
       fF at 1 kHz, 1 MHz and 10 MHz, and sa_inv_1 is already 3.1 percent off at 10 MHz.
     - low
     - The check runs its own transient (a 1.25 ns ramp, the same side state and load,
       ngspice's default abstol) and judges the charge up to 2 ns past the ramp, the shortest
       window tried at which every output has settled (sa_mux2_1's A0 fall at 1.2 V is 0.8
       percent short at 1 ns). The charge after 100 us, less leakage, is printed beside it and
       not judged. The bound stays at 2 percent and the written figures are unchanged. A swap
       of rise and fall still passes, because the edges differ by less than the bound
       (sa_nand2_1's B at 1.2 V would read +1.95 percent).
     - ``serviceage check input-cap`` in ``make libs`` and CI: 72 of 72 pass at both fresh
       corners, worst -0.14 percent, A2 fall -0.03 percent (full build of the working tree of
       56b4718). tests/test_input_cap.py: figures just past the bound in both signs; missing,
       garbled, NaN and wrong-sign measures; the deduction of leakage; a linear 2 fF capacitor
       read on both edges; the old 1 kHz case kept as a recorded miss at -2.30 percent beside
       the same pin passing at -0.03 percent.
   * - A51
     - config/workloads.csv took a negative shift, which reached the netlists as
       dvt=-0.0348, a shift of nan, on which ngspice later failed with a formula error that
       named no file, and a second row of one workload, of which the last won.
     - high
     - The workload reader refuses a shift below 0 mV or not finite, a workload_pct outside 1
       to 100 and a repeated workload, each with the file and line, so ``serviceage stress``
       stops before any deck. The stress reader refuses a nan or infinite field and a
       negative shift.
     - tests/test_bti_model.py (-0.001 mV, nan, inf, 0 and 101 percent, a repeat; 0 mV and
       100 percent taken); tests/test_cli.py (``serviceage stress`` on each planted file stops
       in one line); tests/test_stress.py.
   * - A52
     - A cell that instanced a W/L that config/KIT/devices.toml never swept (sa_inv_1's nfet at
       w=0.66) passed the whole chain.
     - high
     - The netlist stage checks every transistor's flavour and W/L against [sizes] of
       devices.toml before it writes any netlist, and names the cell file, line and swept
       sizes.
     - tests/test_netlist.py (W 0.66 and 0.64 beside 0.65, L 0.16, an lvt pfet at L 0.15, an
       unknown flavour, nothing written); tests/test_cli.py.
   * - A53
     - An output pin renamed in its .subckt (Y to Z) failed in ngspice with "singular matrix:
       check node y" and no file named.
     - medium
     - The netlist stage holds each .subckt's ports to the inputs, the output and VGND, VNB,
       VPB and VPWR, in the same case and each once, and names the file and line.
     - tests/test_netlist.py (Z, lower-case y, a missing, repeated or extra port, VPB2);
       tests/test_cli.py.
   * - A54
     - Stages run alone on CI's sample build did not know it was a sample: ``serviceage
       paths`` failed after 60 s on a module missing at w95, ``serviceage derate`` stopped on
       a missing table and ``serviceage characterise`` built seven minutes of decks that CI
       leaves out.
     - high
     - ``serviceage libs --aged-sample`` records the sample in build/sample.toml
       (build/KIT/sample.toml for a kit other than sky130, A63) before the first stage, and ``serviceage libs`` removes it. Every other command reads the record,
       so a stage alone builds, checks and times what the sample build does. A record that
       differs from [aged_sample] or belongs to another kit stops the command, naming what to
       run. ``serviceage report --aged-sample`` on a build without a record stops.
     - tests/test_cli.py (record written and removed; characterise, paths and derate alone on
       a recorded build; no record; a changed, foreign-kit or garbled record; the report with
       and without its flag).
   * - A55
     - Cache keys held absolute paths, so a copy of CI's build cost 3,840 CPU-s on its first
       unchanged rerun.
     - medium
     - Files under the project are keyed by their path in it, in the deck text and among the
       included files. The kit's model files keep absolute paths. CACHE_VERSION is 5.
     - tests/test_runner.py (a small build moved with its project runs no deck; a changed
       file still changes the key; files outside keep their paths; the root replaced only
       where it starts a path).
   * - A56
     - The package read config/ and cells/ beside its own source and build/ from the current
       folder, so a run from another folder, or from a copy whose environment pointed at the
       original checkout, mixed two trees without a word.
     - high
     - Every command stops in one line unless the current folder is the root of the project
       whose package it imports.
     - tests/test_cli.py (another folder and config/ refused, the root taken).
   * - A57
     - Ctrl-C printed a 16-line KeyboardInterrupt traceback. After it, the pool's workers,
       which ignore SIGINT, started the next deck before they were killed, and two ngspice
       runs of a four-deck batch were seen running on with no parent.
     - low
     - Ctrl-C prints one line and exits with 130. time and ngspice run under ``setpriv
       --pdeathsig KILL``, so no run outlives its worker, and a missing setpriv stops the
       run.
     - tests/test_cli.py (one line, exit 130); tests/test_runner.py (a killed worker leaves no
       run; setpriv missing).
   * - A58
     - Messages missed their place: a missing tech LEF named the file but not the tech_lef key
       of config/KIT/paths.toml, an unknown counterpart named the kit LEF and not
       config/KIT/cells.toml, a pending row naming an unknown corner gave no line, and
       ``--jobs 0`` and ``--jobs -3`` were taken without a word.
     - low
     - The paths reader checks tech_lef at load and names paths.toml and the key. The Liberty
       writer names the [cell.NAME] row of cells.toml. Pending rows carry their line, and a
       repeated row is refused. ``--jobs`` below 1 stops in one line, and the runner refuses
       a job count that is not a whole number of 1 or more.
     - tests/test_paths_config.py; tests/test_liberty_writer.py; tests/test_cli.py and
       tests/test_pending.py; tests/test_cli.py and tests/test_runner.py (0, -3, True, 1.5).
   * - A59
     - An unchanged rerun of ``serviceage libs`` took 36.2 s, of which 9.7 s were the Yosys
       runs of ``serviceage synth`` and 10.9 s the OpenSTA runs of ``serviceage paths``, which
       ran again although nothing they read had changed.
     - medium
     - Every Yosys, Icarus Verilog and OpenSTA run of the studies is kept under build/cache,
       keyed by the SHA-256 of the tool's version line, the script, every file the run reads
       (by its path in the project and its content) and its settings. What is kept is what
       the stage parses from the run, and it is judged again on every use. A run that fails,
       or whose input changes while it runs, is not kept, and a missing tool fails even when
       every result is kept.
     - tests/test_synth.py and tests/test_paths_sta.py (a second run starts no tool, and a
       changed library, RTL, map or proof script, techmap file, testbench, Verilog, derate
       Tcl or SPEF reruns exactly the runs that read it); tests/test_studies_cache.py (keys,
       version lines, cut-short entries, failed and judged-out runs); the unchanged rerun in
       the results notes, Budgets.
   * - A60
     - After an interrupt at 1.9 s, build/paths/CORNER/chain.sdf held OpenSTA's raw SDF,
       without the enable rewriting.
     - low
     - OpenSTA writes its SDF to a hidden file of its own, which is removed afterwards, and
       the SDF with the enables rewritten replaces NAME.sdf in one rename.
     - tests/test_paths_sta.py (an interrupt before the enables are rewritten leaves no SDF in
       the folder; the old code left the SDF that OpenSTA wrote).
   * - A61
     - A Yosys syntax error in synth/design.v gave "mapping failed: exit status 1", leaving the
       file and line in map.log only.
     - low
     - The stage quotes Yosys's first ERROR line, which opens with the file and line, with the
       log named after it.
     - tests/test_synth.py (a copy of synth/ with a broken assign; the old message fails the
       test).
   * - A62
     - The reading review of the DVFS profiles found, among others: rings that could run on
       stress files of old shifts after the model or a profile changed; a voltage exponent of
       zero, accepted, that would let a step down go unreleased; a gate-source ring check that
       ran only at two 1.8 V points and never at a 1.2 V worst point; hand tests that read a
       copy of the profiles, not the kit's; a choice of corners that was made and dropped; a
       recovery note of fixed text; equation (1) in another form and sign than the Table I
       ring's; a rated supply read from the file it limits; nfets and pfets told apart by
       name; a split-step test that could not fail; and messages without their file.
     - medium
     - The DVFS stage checks every point's stress file against the point's shifts and stops
       naming the file; the voltage exponent must be positive; every guard-band point's ring
       runs twice more with gate sources, at zero and at the point's shifts; the tests read
       config/sky130/dvfs.toml; the CSV and the report name the corners chosen; the recovery
       note is worked out from the model and the profiles' own rows; the alpha-power form is
       reported beside equation (1), both as df/f; the rated supply is rated_vdd of
       devices.toml; the networks come from the devices' polarity; the split-step test runs
       the step-up law with a level a hair above; the ring's window grows with the point's
       expected slow-down.
     - tests/test_dvfs.py (a stress file of old shifts, every point's ring check, the
       kit's profiles, the split step at equal and a hair-above levels, a profile file
       naming itself in each message); tests/test_bti_model.py (an exponent of zero and a
       negative one refused); tests/test_report.py (the recovery note, the verdict column).
   * - A63
     - The design puts every kit's corners in build/CORNER/ and its libraries in build/lib/,
       since corner names are unique across kits. Much of build/ is not per corner: the
       sample record, the device sweeps, the thresholds and wrappers, the SPEF files of the
       paths (both kits name them chain, enable and ring), the ring's CSV files, the report,
       the grid study and the cache. Two kits in one folder would overwrite each other, and
       the second kit's sample record would stop every stage of the first (A54).
     - medium
     - A kit other than sky130 builds the same tree under build/KIT/ (``kit_build`` in the
       command line), so the sg13g2 libraries are build/sg13g2/lib/serviceage_sg13g2__CORNER.lib.
       signoff writes the runs of every kit to build/signoff/, and its configurations name
       the sg13g2 paths. The sg13g2 device sweeps ran once more when their cache moved. This
       is a change of the architecture, reviewed by reading with the rest of the sg13g2 part
       (A69).
     - tests/test_cli.py (the report of either kit finds the other's build and signoff run,
       the sg13g2 sample record beside sky130's); CI runs both kits in one build/.
   * - A64
     - At 2 percent of VDD the held current of sa_ebufn_2's disable to 0, 26 uA, fell to its
       tenth and rose back past it as te and teb coupled charge into Z, so the measured time
       jumped between neighbouring slews: 137 ps at 0.33 ns and 273 ps at 0.64 ns, 594 ps at
       3.25 ns and 449 ps at 4 ns (tt corner, the grid study missed 42 of 1320 midpoints).
     - high
     - The hold is a share of VDD of the kit, disable_hold_share of cells.toml: 5 percent on
       sg13g2, where the coupled current stays under the tenth of 62 uA and the time rises
       smoothly with the slew (a scratch run of the deck at 2, 5 and 12 percent). sky130 keeps
       2 percent, and its decks are unchanged.
     - tests/test_three_state.py (each kit's hold in the held-current deck and the
       characteriser's pull); tests/test_config.py (a share at and just inside 0 and 0.5);
       ``serviceage --kit sg13g2 grid-study`` (results notes, sg13g2 cells and libraries).
   * - A65
     - sa_ebufn_2's enable to 1 rose in two steps: nz kept VDD less a threshold from the last
       time Z was driven high and dumped it onto Z as te rose, lifting Z by about a fifth of
       the swing before teb let XMPT drive. The 20 percent crossing fell on that step or after
       it depending on the load, so rise_transition went from 77.1 ps at 7.4 fF to 69.7 ps
       at 9 fF, and the grid study missed where no load axis could follow it.
     - medium
     - Two keepers hold the inner stack nodes at their rails while Z is released, XMNK (nz to
       VSS, gate teb) and XMPK (pz to VDD, gate te); both are off while Z is driven, so the A
       to Z stack is unchanged. The enable rise_transition then grows steadily with the load
       (51.3 ps at 5.5 fF to 78.0 ps at 12 fF in a scratch run with the first keeper widths,
       0.55 and 0.84 um; the cell keeps 0.74 and 1 um, A66).
     - ``serviceage --kit sg13g2 grid-study``; the stress-class check with the keepers in
       tests/cases/sg13g2/hand_classes.csv.
   * - A66
     - With the keepers, an enable point of sa_ebufn_2 at w98 stopped ngspice with "timestep
       too small" at 20 ps, the start of the cell's own disable edge: the lead-in of A17 lifts
       the step limit and tightens the truncation control from the start of the run, over
       edges of 10 ps and 1 ps. Keepers of 0.74 and 1 um instead of 0.55 and 0.84 um moved the
       failure to another point.
     - medium
     - An enable point takes no lead-in. This changes the enable decks of sky130's sa_ebufn_1
       too, so the full build characterises it again. A failed point still stops the stage;
       no point is filled in.
     - tests/test_decks.py (an enable point has one stop condition and no resume); the full
       builds of both kits.
   * - A67
     - sg13g2's tech LEF states no CAPACITANCE or RESISTANCE unit, has a PROPERTYDEFINITIONS
       block whose LAYER lines are not layers, and names its routing layers Metal1 and Metal2.
     - low
     - The LEF reader takes a unit left out of UNITS as the LEF's own (picofarads, ohms),
       refuses another, and skips PROPERTYDEFINITIONS; paths.toml names its routing layers.
     - tests/test_paths_spef_writer.py (a LEF without the two units reads the same, a stated
       other unit and an unended PROPERTYDEFINITIONS refused, sg13g2's Metal1 by hand, a
       repeated or empty layers list refused).
   * - A68
     - Parts that named sky130 alone: the Yosys techmap of the three-state buffer, the hand
       class table, the netlist and Tcl comments naming build/stress and build/derate, the
       counterparts library's comment, the pending rows (checked against sky130's cells and
       corners only), and the command line, which left the kit of one call set for the next
       call in the same process.
     - medium
     - synth/tbuf_map.v is a template filled from the kit's one three-state cell; each kit has
       its hand class table; the comments name the files as built; a pending row may name a
       cell and corner of any kit, the cell always of the corner's kit; the kit is restored
       after each call.
     - tests/test_synth.py (the techmap of each kit, a kit of no or two three-state cells, a
       cell of two data inputs, a template without its field); tests/test_stress_classes.py;
       tests/test_stress.py; tests/test_derate.py; tests/test_cli.py (rows of either kit).
   * - A69
     - The reading review of the sg13g2 part found: no committed sg13g2 samples for the
       rebuilt check; ``serviceage --kit sg13g2 report`` reading signoff's runs from
       build/sg13g2/signoff; A63 to be written down; the hold share, the sg13g2 hand table
       and several refusals without a test; power pins accepted without a supply or ground or
       with a pin twice; any library_name accepted; sky130 words left in the report, a
       comment and the method notes; a pending row free to pair a cell with another kit's
       corner; the report now needing every kit's build.
     - medium
     - samples/sg13g2/ holds the two samples; signoff's runs are read from build/signoff for
       every kit; rows A63 to A68; tests for each; power_pins needs each pin once and both
       rails; library_name must be a name; the words are the kit's; the README says that the
       report reads every kit's build.
     - tests/test_cli.py, tests/test_config.py, tests/test_liberty_writer.py,
       tests/test_three_state.py, tests/test_stress_classes.py, tests/test_synth.py.
   * - A70
     - The derate-sense check's networks are the devices whose channels join the output to a
       supply, so sa_ebufn_2's pull-down and pull-up networks take in the keepers XMNK and
       XMPK, which are off while Z is driven. The first-order figure printed beside the sense
       counts their shifts.
     - low
     - None. The sense gate holds, because every shift of a network is positive, and the
       figure is printed, not gated; the derate-magnitude check simulates the cell with its
       shifts and judges the magnitude.
     - ``serviceage --kit sg13g2 check derate-sense`` in the sg13g2 build.
   * - A71
     - ``make libs`` with nothing changed took 28.0 s at commit 23d2c51, 3.9 percent of the
       cold build, and ``serviceage libs`` of sky130 took 39.6 s with sixteen corners (tree
       of b919d17), although every ngspice, Yosys and OpenSTA run came from the caches: each
       stage rendered and keyed its decks, parsed the libraries and judged its checks again.
     - medium
     - build/stages.json records the stages completed, a digest of the project's sources, the
       kit's files, the tools and the settings, and the SHA-256 of every file of the build that
       a stage can read back. A rerun skips the recorded stages while all of that is unchanged;
       any change runs the chain from its first stage, and a failed stage runs again. A
       skipped stage prints that it was skipped and where the record is.
     - tests/test_stages.py (an unchanged rerun, a file of the build edited, removed or added,
       files that no stage reads, a changed setting, tool or package, a failed stage with and
       without a partial write, a garbled record, a copied build, the project and kit
       digests); the rerun in the results notes, Budgets.
   * - A72
     - A reading review of the stage record (A71) found that a change made by another command
       while the chain ran would be recorded as the chain's own output and then kept by every
       rerun; that a kit file named without a variable, or a folder, was not counted by its
       content; that the walk read the folders it leaves out and did not follow a linked
       folder; that ``serviceage devices`` and ``serviceage libs`` wiped each other's record;
       and that the tests did not cover the switch between the sample and the full build, the
       ngspice version, Python, PDK_ROOT or an edit that keeps a file's size.
     - medium
     - The chain holds its build alone through a lock that every other command shares, and a
       build that changes between two stages stops the record for that run. A kit path from
       the root counts, a folder by the place, size and time stamp of its files. The walk
       leaves out its left-out folders and follows links. The device stages keep a record of
       their own. A change made inside a stage by a process that ignores the lock is still
       recorded as that stage's output.
     - tests/test_stages.py (the lock both ways, a change between two stages, the device
       record, the sample after the full build, ngspice, Python and PDK_ROOT changed, an edit
       of the same size, a kit file and folder named from the root).
   * - A73
     - sa_ebufn_1's enable to 1 rested on nz's charge: after other histories it ran up to 17
       percent slower than its tables.
     - high
     - Keepers XMNK and XMPK hold nz and pz at their rails while Z is released.
     - ``serviceage check enable-history``.
   * - A74
     - The grid study judged interval midpoints only; sa_inv_4's last load interval missed
       near a third of it (+5.65 percent).
     - medium
     - The study also judges thirds of each interval; sa_inv_4 took loads, the 1.2 V axis
       a slew.
     - ``serviceage grid-study``; tests/test_off_grid.py.
