Design review
=============

The plan of the buffered op amp was reviewed before any circuit was drawn, and a second review of the plan added two cases. A read of the checks, the tests and the hand analysis as they landed, with a few ``signoff run --only drc`` runs on small test layouts, found the faults of the third table. Every finding below is a failure that the plan would have shipped. Each row gives the failing case, what it would block, the fix that the design carries, and the test or run that closes it. A test that is not built yet is named here and stays listed in signoff/pending under the key in the last column until its part lands.

Every cell of the op amp is built and passes DRC, LVS and extraction in ``signoff run signoff/opamp.toml``, and the op amp's netlist is built from those cells. Its binding rows are met on the schematic, but it has no layout, so the run ends SIGNOFF OPEN and nothing is signed off yet. Rows that need the extracted op amp are open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its pending row
   * - 1
     - Buffer output resistance. Each output device mirrors an error-amplifier diode at a ratio k, so the loop transconductance is A G = I_out (gm/Id)_A. At 800 uA and gm/Id of 18 to 25, Rout comes to 47 to 65 Ohm at tt and about 52 Ohm at ss_hot, not 30 Ohm.
     - Blocks the rout row at ss_hot
     - The error tail is 200 uA. The sizing found that the error pair reaches a gm/Id of only 20.8 at ss_hot and that its gds loads the diode nodes, so 1.0 mA would give 55.5 Ohm there. I_out is therefore 1.25 mA, and the sizing predicts 39.8 Ohm (tt) and 44.4 Ohm (ss_hot). The bleed beside each diode is the second lever.
     - ``tests/test_versus.py`` compares A G and Rout with a small ngspice deck of the error pair, its diodes and both output paths at every corner, and fails a ratio of 1.5 or more either way. The rout row at every corner on the extracted op amp is not built yet (``opamp:spec:rout*``).
   * - 2
     - UGF at ss_hot. gm1 falls to 0.79 mS at ss and 85 C, Cc is 10 percent high at wcs and the buffer's loaded gain is 0.92, so the UGF is about 66 MHz. A pair of 20 um2 would give 53 MHz.
     - Blocks the ugf row at ss_hot
     - The first-stage tail is 120 uA (the plan had 125 uA, and the mirror array needs even counts) and the input pair 120/0.5 um per device. The UGF is budgeted at ss_hot with Cc at wcs and the buffer's gain.
     - ``pair_input`` takes its size from the sizing (24 fingers of 5/0.5 um per device for a gm/Id of 18 at tt), and pytest checks that A totals the sized width. The sizing predicts 78.5 MHz at ss_hot, and ``tests/test_sizing.py`` fails below 60 MHz. The whole op amp is compared with its benches in ``tests/test_signoff_output.py`` (UGF within 10 percent at every corner), and the ugf row judges the schematic; its extracted item waits for the layout (``opamp:spec:ugf``).
   * - 3
     - Buffer gate poles. The error pair's drain junction (about 80 fF) loads each diode node, so the poles sit at 1.4 GHz to 1.8 GHz rather than fT/(k+1). Unshaped, the local loop crosses near 1.4 GHz with 43 to 49 degrees. Deep shaping (a lag of 3 from 5 MHz to 10 MHz) drops the op amp UGF at ss_hot to 58 MHz.
     - Blocks the pm row, or the ugf row if over-shaped
     - The buffer loop is shaped from the start with a lag of about 2 above 1 MHz, and the buffer is studied alone before it joins the op amp.
     - The sizing's nodal model predicts a local margin of 52.9 to 59.1 degrees with a lag of 2.5 from 100 MHz, and ``tests/test_sizing.py`` fails below 50 degrees. A buffer-alone loop bench at every corner is built with the op amp (``release1:cell:opamp``).
   * - 4
     - Output window. A single PMOS error pair works only for OUT between about 0.25 V and 0.75 V. The THD swing of 0.2 V to 0.8 V clips near 0.75 V, and at ss and -40 C the tail keeps 0.09 V even at 0.5 V.
     - Degrades thd and slew, and risks rout at the ss, -40 C crossing
     - The binding rows are measured at the 0.5 V quiescent point. A follower DC sweep from 0.2 V to 0.8 V runs at ss_hot, ff_cold and ss at -40 C. A complementary error amplifier is the designated fix for the swing.
     - The buffer DC sweep (``release1:cell:opamp``), the THD bench (``release1:bench:thd``) and the crossings at ss and -40 C (``release1:study:crossings``).
   * - 5
     - Slew bench. At a gain of -1 the feedback factor is 1/2, so a 0.4 V step is mostly linear settling. The 10 to 90 percent slope is 32 V/us at tt and 26 V/us at ss_hot, and at most 41 V/us with unlimited slew current.
     - Degrades slew_rise and slew_fall
     - The slew bench is a unity-gain follower stepping between 0.2 V and 0.6 V, and the sizing module predicts that bench's own figure.
     - The slew bench on both edges (slew.sp) and ``tests/test_benches.py``, which compares both edges at tt with the sizing's figure within 25 percent. Both edges meet it since the hand model runs M5 at its own VSD (20 percent under on the rise, 19 percent over on the fall).
   * - 6
     - Halve-W fault. Halving one output transistor lets the loop rebalance the mirrors, so Rout rises only 1.4 to 1.5 times and passes at tt.
     - The named fault is caught only by chance
     - The patch halves both transistors of the push-pull pair, which halves I_out and doubles Rout.
     - The fault ``halve_output_w`` in ``signoff run``, which fails the rout row (75.8, 89.3 and 62.7 Ohm at tt, ss_hot and ff_cold with ``signoff sim`` on the patched schematic).
   * - 7
     - Delete-Cc fault. Without Cc the loop crosses near 3 GHz with more than 200 degrees of lag. A sweep that ends at 1 GHz finds no crossing and voids the run, and a wrapped phase reads about 330 degrees, which meets the row.
     - The named fault is missed silently
     - The loop bench sweeps to 30 GHz with unwrapped phase and prints a negative margin when the loop is unstable. The patched schematic is tried with ``signoff sim`` before the fault entry is added.
     - The fault ``delete_cc`` in ``signoff run``, which fails the pm row (-120.4, -113.4 and -128.2 deg at tt, ss_hot and ff_cold, crossing near 600 MHz, with ``signoff sim`` on the patched schematic).
   * - 8
     - Supply current. With the load returned to ground, the output sources 250 uA at 0.5 V, so idd depends on the bench rather than the block.
     - Makes the idd row ambiguous
     - Every bench returns the load to VCM.
     - The supply bench (``opamp:spec:idd*``).

Cases of the second review
--------------------------

Both cases held when read against the plan. Neither could be simulated yet, because the op amp is not built, so each rule is written into the reason of its pending row and will be built with that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its pending row
   * - 9
     - An unstable buffer loop passes every binding row. The loop bench opens only the outer feedback, so the buffer's own loop stays closed. A pole pair at 1 GHz with negative damping adds about 1 degree at the outer crossing near 80 MHz and makes no second crossing, and gain, rout, idd and offset are AC or operating-point figures. The only transient benches (slew, thd) are stretch rows.
     - SIGNOFF PASS can ship an oscillator
     - A ring-down bench is added to the op amp's sign-off. It runs the extracted netlist at every corner with the specified load, applies a small current step at the output with a time step fine enough for several GHz, and requires the ringing to decay.
     - The ring-down bench, gated, built with the op amp (``release1:cell:opamp``).
   * - 10
     - The crossings study runs only the supply bench, whose one limit is idd of at most 2 mA. At ss, -40 C and 1.14 V with VCM at 0.5 V, the input pair and its tail have 0.64 V against a need of about 0.6 V at ss plus a colder threshold. The tail leaves saturation and gain and UGF can miss, but idd falls and the crossing is recorded as a pass. Phase margin at ff or with opposite passives is not seen at all.
     - The study cannot find the failures it exists to find
     - Each crossing runs the loop, rout and supply benches against all their binding limits. Ss at -40 C and 1.14 V is one combined case, and 1.26 V is added.
     - The crossings study (``release1:study:crossings``).

Findings on the primitives and the hand analysis
------------------------------------------------

Each case below was first written as a test that failed on the code as it stood, and the test was kept after the repair. None of them is a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 11
     - The comparison of hand figures with ngspice accepted a ratio of exactly 2 for a device and 1.5 for the buffer, so a doubled gm passed.
     - A factor-2 error in the hand analysis goes unseen
     - ``within`` fails a ratio, taken either way, that reaches the factor.
     - ``tests/test_versus.py::test_ratio_at_the_factor_fails``: 2x, 0.5x and 1.5x either way fail, 1.9x, 0.53x, 1.45x and 0.69x pass, each with the hand figure first and second.
   * - 12
     - In Example 7.1-2, gmbs9, A_MOS, A_BJT, Avd(0) and the power were built from the printed 469 uS, 57.1 uS, 25.8 Ohm, 0.8765, 0.951 and 1255 uA, so a wrong model parameter or input could not move them. It also hid that Avd(0) from the unrounded gains is 6482 against the printed 6483.
     - The lecture check proves less than it claims
     - Every figure is worked from the example's stated inputs and Table 3.1-2. A_MOS still gives 0.8765. Avd(0) is reported as a mismatch, and the 1255 uA is the sum of the 30 uA reference, the 30 uA tail, the 95 uA of M7, the 100 uA of M8 and the 1 mA of M11.
     - ``tests/test_examples.py`` changes K'N, gamma, lambda, the thermal voltage, the slew rate and VDD and compares each figure with a worked number, and lists Avd(0) among the mismatches.
   * - 13
     - Tests such as ``test_buffer_budget_follows_the_pair`` and ``test_slew_model_limits`` built their expected value with the product's own formula or function, so a wrong formula passed. The capacitor's kit-value test compared farads with ``pytest.approx`` at its default absolute tolerance of 1e-12, so it could not fail.
     - Tests that can't fail
     - Expected values are worked numbers written in the test with their working, such as 30 mS and 32.258 Ohm for the buffer budget, 91.507 and 78.850 V/us for the slew model, 378.30 Ohm per rppd segment, and 21 units of 74.62 fF for 1.6 pF of 7 um units.
     - ``tests/test_sizing.py``, ``tests/test_capacitor.py``, ``tests/test_resistor.py``, ``tests/test_process.py``, ``tests/test_mirror.py``, ``tests/test_cells.py``, ``tests/test_geometry_checks.py`` and ``tests/test_structure.py``. Errors planted in a copy of the product (output branches fed from the tail, half the slewing term, the sign of the rppd width correction flipped, the pair sized at ss_hot, the capacitor read at cap_wcs) passed the old tests and fail the new ones.
   * - 14
     - The LU.b check passed a GDS whose top cell is empty, or one without Activ, as having nothing to tie.
     - An empty layout passes LU.b
     - The check fails a cell that holds no shape or no Activ and names what is missing. A cell with Activ but no N+ outside a well still passes with its note. ``cap_cc`` holds no Activ, so ``make checks`` leaves it out of the LU.b run.
     - ``tests/test_latchup.py::test_nothing_to_measure_fails`` and ``test_built_cell_without_activ_fails``.
   * - 15
     - The geometry check passed a pair record with its ``pattern`` key removed, on its rings alone.
     - The centroid and dummy checks are skipped silently
     - Every generator record gives its kind, and the check fails a record that lacks the kind or a key that the kind needs.
     - ``tests/test_geometry_checks.py::test_command_line_fails_an_incomplete_record`` on ``pair_no_pattern``, ``pair_no_kind`` and ``mirror_no_branches``.
   * - 16
     - The structure check passed a built GDS with the record ``{}`` beside it.
     - The ring and dummy counts are judged against nothing
     - The record must give its kind and the keys of that kind, and the devices in the GDS must be those that the kind draws.
     - ``tests/test_structure.py::test_command_line_fails_an_empty_record`` over every built cell, ``test_record_without_a_needed_key_fails`` and ``test_record_of_another_kind_fails``.
   * - 17
     - The process-fit table of the hand analysis still showed the first fit of the NMOS mirror load (finger 3.5 um, K' 276.2 uA/V2) after the refit at 1.75 um (271.8 uA/V2).
     - The document drifts from the fit
     - The table is generated from process_fit.toml by ``python3 -m sg13blocks.analysis.doc_tables`` and included. ``make process`` regenerates it.
     - ``tests/test_doc_tables.py`` compares the table with the fit at its printed digits and with a new run of the generator.
   * - 18
     - The pending row of the standalone ``guard_ring`` cell was removed, although signoff's LVS stops that cell with "the schematic holds no device".
     - A cell not run through signoff drops off the open list
     - The row ``release1:cell:guard_ring`` is back, with a reason that starts with 'tool:'. The project's structure check on the standalone ring stands in.
     - The structure check in ``make checks`` and ``tests/test_structure.py::test_built_cell_passes[guard_ring]``.
   * - 19
     - The kit's DRC deck, as ``signoff run`` runs it, passes two Metal2 lines, both 1 um wide, 0.22 um apart over a 5 um run (M2.e), and a 40 um N+ strip with a gate near its far end and a tie only at its near end (LU.b).
     - Two rule faults that signoff can't see
     - Both layouts are cases of the project's own checks, which flag them (M2.e at 0.22 um, LU.b at 41.00 um). The rows ``release1:check:wide_metal`` and ``release1:check:latchup`` stay open with reasons that start with 'tool:'.
     - ``tests/test_wide_metal.py::test_wide_metal2_lines_fail`` and ``tests/test_latchup.py::test_far_nplus_fails``.
   * - 20
     - The README's cell table said "Signed-off instance" and this document said that the primitives were each signed off, while ``signoff run`` ends SIGNOFF OPEN.
     - A claim of sign-off that the verdict does not make
     - Both say that each cell passes DRC, LVS and extraction in ``signoff run signoff/opamp.toml``, and keep "signed off" for SIGNOFF PASS.
     - The last line of ``signoff run`` in ``make test``.
   * - 21
     - The project's own ngspice decks set no thread count, so ngspice 45 started several threads per run.
     - Parallel runs oversubscribe the cores
     - Every deck sets ``set num_threads=1`` in its control block, ``sg13blocks.spice.run_deck`` refuses a deck without it, and each comparison deck runs in its own folder.
     - ``tests/test_spice.py::test_a_deck_without_one_thread_is_refused`` and ``test_every_deck_of_the_project_runs_one_thread``.
   * - 22
     - signoff/pending lacked ``release1:cell:assembly``, ``release1:bench:ringdown``, ``release1:bench:buffer`` and ``release1:fault:buffer_unstable``, whose parts are not built.
     - Unbuilt parts missing from the printed open list
     - The four rows are back with their reasons, and the locked limits were copied again.
     - ``signoff lock``, and the pending list that CI prints.

Findings on the op amp schematic
--------------------------------

Each case below was found in schematic runs of the op amp built from its cells, and the design or the sizing was changed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 23
     - The earlier sizing drew 2.095 mA at tt and 2.225 mA at ff_cold on the schematic, because MB2 and the output copies ran at a VDS unlike their diodes' and the sizing took every copy at its nominal ratio.
     - Blocks idd
     - A cascode holds MB2 at MB1's VDS, bleeds beside the diodes let the output run at about 1.0 mA, the diodes' VGS lies near the output's VDS, and the sizing carries each copy at its own VDS per corner.
     - The items idd/schematic at tt, ss_hot and ff_cold (1.467 mA to 1.547 mA), and the supply bench at ff, 85 C, 1.26 V (1.796 mA), in doc/hand_analysis.rst.
   * - 24
     - With the nulling zero placed on the hand model's second pole (Rz of 784 Ohm), the schematic gives 56.5 deg at ff_cold and 64.6 MHz at ss_hot, and a lower nulling factor moves the zero to the right half plane.
     - Blocks pm and ugf
     - Rz is 2.1 times 1/gm6 at tt, chosen among four attempts, and the sizing stops unless Rz with rppd at bcs stays above 1/gm6 at ss_hot.
     - ``tests/test_sizing.py`` on ``sizing_nulling_under_the_limit`` (fails) and ``sizing_nulling_over_the_limit`` (sizes), and the items pm/schematic and ugf/schematic.
   * - 25
     - A mirror branch with an odd number of two-finger units can't share the centroid of the other branch in one row, which the first sizes gave in ``mirror_load`` (14 and 14) and ``mirror_copy`` (6 and 6).
     - Offset of the first-stage mirror and of the buffer's copies
     - Every branch of the committed design has an even number of units (M3 and M4 12, MA4 and MN 8).
     - ``tests/test_mirror.py::test_design_mirror_is_common_centroid`` on every mirror of the design.
   * - 26
     - The pending rows ``opamp:spec:gain*`` to ``opamp:spec:idd*`` also covered the items ROW/schematic, so a regression of the schematic would have stayed green.
     - A regression hidden
     - Each row names only the extracted item (``opamp:spec:gain`` and so on), and the schematic items are gated.
     - Every ``signoff run`` in CI.
   * - 27
     - With a lag of 2.47 the follower's ring-down ratio at 0.5 V was 0.53 at ff_cold. The outer loop's gain margin there was 5.3 dB, and the buffer's closed-loop bandwidth only 3.8 times the op amp's UGF.
     - Blocks ringdown_ratio
     - The lag is 1.7, which raises the buffer's bandwidth and keeps its own margin at 52.0 deg or more.
     - The items ringdown_ratio/schematic (0.44 at ff_cold) and buffer_pm/schematic (51.8 deg at ff_cold).
   * - 28
     - With the follower at 0.8 V both PMOS pairs lose their tails. The diodes lose the error pair's current to the fixed 40 uA bleeds, and the follower rang with a ratio of 1.40 at tt, while at ss_hot the loop gain at 1 Hz fell to -20.6 dB. The phase margin at 0.8 V still read 75.5 deg at tt.
     - Blocks ring_high and pm_high
     - 30 uA bleeds with a 1:15 output copy keep the diodes' current longer, giving 0.33, 0.48 and 0.34. The residual at 0.8 V (195 uV at tt, 10.8 mV at ss_hot) waits for the complementary error amplifier.
     - The items ring_high/schematic and pm_high/schematic, and release1:target:residual_high in signoff/pending.
   * - 29
     - At ff, 85 C, 1.26 V with bcs passives the follower's window starts at 0.196 V, and the loop at 0.2 V has a gain of -8.1 dB at 1 Hz.
     - Blocks pm_low at a crossing outside CI
     - Not fixed yet. The error pair's bulk on VDD, part of the complementary error amplifier, is the plan's fix for the bottom edge.
     - release1:crossing:pm_low in signoff/pending, found with ``signoff sim`` outside CI.
   * - 30
     - The loop bench judged the outer loop by its phase margin alone. The design of commit 077545c had 71.3 deg at ff_cold with a gain margin of only 7.3 dB there (6.2 dB at ff, -40 C, wcs passives), because the nulling zero flattens the loop above the UGF and the buffer turns its phase by about -70 deg near 400 MHz. Extraction adds poles above the UGF and takes this margin first.
     - Blocks ringdown_ratio, and a loop close to oscillation passes pm
     - The loop bench's post prints gm_db (the least -|T| where T crosses the negative real axis, without unwrapping the phase) and peak_db, and the rows gain_margin, gain_margin_low and gain_margin_high hold it to 8 dB. The error pairs are sized for a gm/Id of 22 and M6 is 0.35 um long, which gives at least 10.1 dB at the three corners and levels and 9.2 dB at ff, -40 C, wcs.
     - ``tests/test_post.py`` and ``tests/test_benches.py`` (ideal loops of known margin, a resonance, a notch, the row at 7.9 dB and 8.1 dB, and the schematic against an open-loop run driven at INN), the items gain_margin/schematic to gain_margin_high/schematic, and ``make schematic-crossings``. The extracted items stand in signoff/pending as opamp:spec:gain_margin and its two edge rows.
   * - 31
     - The rising slew of the follower was 44.2, 38.9 and 50.8 V/us at tt, ss_hot and ff_cold, against a hand figure of 63 V/us. On the rising edge the first stage's tail follows OUT to within 0.2 V of VDD, and the drains of M7, MAT and M5 lift the PMOS bias line by 20 mV through their gate-drain capacitance. In a scratch run of a design with a 150 uA tail, M5 gave 107 uA to 120 uA while OUT rose.
     - Blocks slew_rise at ss_hot (40 V/us), and the hand figure misses the rise
     - M5 has 32 units (160 uA) and the input pair is sized for a gm/Id of 14, which keeps the UGF, and Cc is 1.75 pF. The rise is 54.2, 47.6 and 62.4 V/us.
     - ``tests/test_benches.py`` (ideal slewing followers with unequal edges and a clipped one, and the hand figure against both edges at tt, which both meet since the hand model of the whole op amp), and the stretch rows slew_rise and slew_fall.

Findings of the later reviews
-----------------------------

Design review of the plan holds four more tables of findings, in its sections on the changed plan, the work order, the complementary error amplifier and the work order's consistency. Each row below takes one finding from them and gives what covers it in this project now, or the pending row that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its pending row
   * - 32
     - Ring-down sign. After the step the outer loop holds OUT within a few uV, so a signed ratio comes out negative on a healthy block, and signoff fails a lone max met only by a negative figure.
     - SIGNOFF FAIL on a good design
     - Both ring-down figures are magnitudes about the final value.
     - The ring-down tests in ``tests/test_post.py``, which take damped rings of each sign, and the ring-down rows on the schematic.
   * - 33
     - Hand model optimistic. A comparison within a factor of 2 lets the bleed and the Cc trade be sized 20 to 50 percent wrong.
     - Blocks rout and ugf at ss_hot after extraction
     - The whole op amp compared per corner within 10 percent for idd, Rout and UGF, 2 dB for the gain and 5 deg for the margins, with a fitted per-corner factor.
     - ``test_whole_op_amp_against_its_benches`` in ``tests/test_signoff_output.py`` and ``make analysis``: supply current, gain, UGF, both margins and Rout at tt, ss_hot and ff_cold within 10 percent, 2 dB and 5 deg of the schematic benches (doc/hand_analysis.rst, Whole op amp against its benches). The model had read 13 dB high on the gain and 17 to 19 percent high on the UGF.
   * - 34
     - OUT wiring. The metal and vias between the output drains and the pin add about 4 Ohm (7 Ohm at the high end) to Rout unless the error pair senses OUT at the pin on its own line.
     - Blocks rout after extraction
     - The ``sense`` port, tied to OUT at the pin, feeds both error pairs, and the OUT, VDD and VSS vias are sized under 0.5 Ohm a path.
     - Rout on the extracted netlist, once the layout exists (``release1:cell:opamp``, ``opamp:spec:rout``).
   * - 35
     - Rz must follow gm6. At 120 uA in the second stage 1/gm6 passes Rz and the zero moves into the right half plane (51.6 deg at ff_cold in a hand model).
     - Blocks pm at ff_cold
     - Rz is a multiple of 1/gm6 at tt, and the sizing stops unless Rz with rppd at bcs stays above 1/gm6 at ss_hot.
     - ``tests/test_sizing.py`` on the nulling cases either side of the limit, and the pm row on the schematic at every corner.
   * - 36
     - The crossings miss ss at 85 C and 1.14 V, and tt at 1.14 V, where Rout rose from 48.7 to 50.3 Ohm in a hand estimate.
     - Rout and ugf fail inside the stated range, unseen
     - The crossings study adds both cases.
     - Not run yet (``release1:study:crossings``, whose reason names both cases).
   * - 37
     - Netlist faults that patch only the template lose their reach on the extracted netlist, because the layout keeps the part.
     - A named fault silently uncaught
     - Each netlist fault patches the design input that both views are built from.
     - ``halve_output_w`` (designs/opamp.toml) and ``delete_cc`` (the netlist template, and the layout generator once it exists) in ``signoff run``. ``buffer_unstable`` (the netlist template) is caught by buffer_pm and ringdown_ratio. The layout re-run is open (``release1:cell:opamp``).
   * - 38
     - A stale pending row fails signoff, and a wildcard row hides a regression of the schematic.
     - CI red on a good design, or a regression hidden
     - Each row names only the extracted item, and a row is removed when its item passes.
     - Every ``signoff run`` in CI.
   * - 39
     - The buffer margin was ungated, while a ring-down ratio of 0.5 alone allows about 25 deg.
     - A marginal buffer passes every gate
     - The buffer_pm row holds the local margin to 50 deg.
     - The buffer bench in ``signoff run`` (64.5 deg at ff_cold on the schematic).
   * - 40
     - The buffer bench could not see the op amp without a port for the error pair's input.
     - Fault and margin judged on a copy
     - The op amp has a ``sense`` port, and the buffer bench breaks the loop between OUT and SENSE.
     - The buffer bench in ``signoff run``, and the ``buffer_unstable`` fault, which buffer_pm catches.
   * - 41
     - The noise shares are read by device name and would fail on the renumbered extracted netlist.
     - Noise row voided after extraction
     - The deck that signoff runs prints vn_nv alone.
     - Not built yet (``release1:bench:noise``).
   * - 42
     - Near OUT = 0.2 V the NMOS error pair starves and the follower's margin collapses, while the buffer's own margin still reads well.
     - Blocks pm near the bottom of the window
     - The tail switch keeps the diode currents, and the loop and ring-down benches also run at 0.2 V and 0.8 V.
     - The rows pm_low, pm_high, ring_low and ring_high on the schematic, and ``make tail-switch`` with ``tests/test_tail_switch.py``.
   * - 43
     - The supply current peaks at ff, 85 C, 1.26 V, which no corner combines.
     - Fails idd inside the stated ranges, unseen
     - A supply run at that crossing, held to 1.90 mA.
     - ``make schematic-crossings`` (1.883 mA on the committed design, doc/hand_analysis.rst, Slew and distortion).
   * - 44
     - The assembly rule tied every pair's n-well to its tail, while the error pair needs its bulk on VDD.
     - Window and THD lost without a failing row
     - The pair generator takes the well net as a parameter.
     - ``tests/test_cells.py`` (the input pair's well on its source, the error pair's on VDD) and the window rows.
   * - 45
     - Two supply targets were given for ff, 85 C, 1.26 V.
     - Developer guesses
     - 1.90 mA everywhere.
     - The supply run at that crossing in ``make schematic-crossings``.
   * - 46
     - A re-size from the fitted hand model could break targets that earlier work set.
     - Earlier targets broken unseen
     - A re-size stands only if every earlier target and crossing run still holds, run again.
     - The gain-margin and slew changes were held to every earlier target and run again (doc/hand_analysis.rst, Gain margin and Slew and distortion). The model of the whole op amp now meets the comparison's bounds without a fitted factor, and suggested no other bleed, Cc or tail.
   * - 47
     - No item held the edge rows on the extracted netlist.
     - Edge ringing after layout unseen
     - The extracted op amp is held to pm_low, pm_high, ring_low and ring_high.
     - Open until the layout exists (``opamp:spec:pm_low`` and the other three edge rows).
   * - 48
     - The netlist faults must be caught on the extracted netlist, and a fault must turn a passing item into a failing one.
     - Item cannot finish
     - The faults are shown caught on the schematic now and on the extracted netlist once it exists.
     - ``halve_output_w`` and ``delete_cc`` are caught on the schematic rows. The extracted run is open (``release1:cell:opamp``).
   * - 49
     - buffer_unstable named no row, and removing the lag networks may leave a stable loop of about 45 deg.
     - Fault never caught
     - The patch is chosen by what the buffer bench prints on the patched copy.
     - ``buffer_unstable`` wires both lag networks in series with the sense line; ``make buffer`` on the patched netlist printed 4.8, 8.5 and -0.4 deg at tt, ss_hot and ff_cold, and the entries fail buffer_pm and ringdown_ratio. Removing the lag networks had left 41.1 deg at ff_cold, and five other patches also left the margin positive. The ring-down ratio read 0.04 to 0.08 on the first patched run, because it measured the growing oscillation about its last sample; it now takes the swings between turning points when the output has not rung down, and reads 1.1 to 1.6.
   * - 50
     - Target misses and new rows would be pending rows missing from the locked list.
     - CI red on an honest miss
     - The locked list holds the edge rows, release1:target:* and release1:crossing:*.
     - ``signoff lock`` in every run.
   * - 51
     - The offset work wrote into a datasheet that nothing built.
     - Dangling instruction
     - The offset note goes into the README's bench table.
     - Not built yet (``opamp:spec:offset``).

Findings of the CI budget review
--------------------------------

Design review of the plan, section Review of the CI budget, timed a fresh clone of commit 042e0f3 at 42 minutes on two cores and found five faults in the budget for the extracted op amp. Each row gives what covers it now, or the issue that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 52
     - Tests read the signoff run's values, which hold the extracted netlist alone once the op amp has a layout, while the hand model is held to the schematic. On a fresh clone pytest ran before signoff, so no values existed yet.
     - Hand comparisons wrong or failing after layout
     - ``make schematic-benches`` runs the loop, rout, supply, buffer, noise and PSRR benches on the schematic at the three corners in one ``signoff sim``, after ``signoff run``. The tests that read either run are marked ``after_signoff``, and ``make test`` runs them last.
     - ``tests/test_signoff_output.py``, whose tests fail when the output is missing or older than the newest netlist or layout in build/, and whose slew test reads schematic figures alone, so it fails once the slew row's run is extracted.
   * - 53
     - The extracted spec line counted schematic items that signoff will not run, and held only up to k = 2.2, where k is the extracted run's cost over the schematic's.
     - CI over its hour after extraction
     - Spec after extraction is budgeted on the extracted runs alone at k = 3.
     - Open until the op amp has a layout. The issue of the binding rows on the extracted op amp measures k and puts the stage times of one run in the README.
   * - 54
     - The ring-down ran 10200 points at 5 ps to 51 ns, the slew 21000 and THD 10000, the largest items of the hour.
     - Ring-down alone takes a quarter of the hour
     - Every transient keeps at most 5000 time points, each change checked once against the old figures at the three corners.
     - doc/hand_analysis.rst, section Transient run lengths, the test of the decks' tran lines in ``tests/test_benches.py``, and ``test_transient_runs_take_at_most_5000_points`` in ``tests/test_signoff_output.py``, which reads the points of every transient run in the signoff run's logs.
   * - 55
     - A crossing mended and kept as a row becomes a corner, and signoff then runs every row that names no corners there.
     - CI over its hour when a crossing is kept
     - A kept crossing runs only the rows that failed there, and the other rows name their corners with a reason.
     - No crossing is kept as a corner of signoff/opamp.toml today, since the crossings run outside CI through signoff/crossings.toml. The issue of the crossings of the extracted op amp keeps to the rule.
   * - 56
     - The hand sigma held within 25 percent on 30 samples fails a correct model in 5.6 percent of fixed-seed draws, and the 4 mV target reads over 4 mV in 4.9 percent of draws for a true three sigma of 3.3 mV.
     - CI red by sampling alone after a design change
     - CI's Monte Carlo is the offset row's 30 samples in ``signoff run``, on which the hand sigma is held within a factor of 2. The 25 percent bound and the 4 mV target stay on ``make mc``'s 300 samples.
     - ``test_offset_sigma_against_the_offset_rows_samples`` in ``tests/test_signoff_output.py``, and ``make mc`` with ``tests/test_mc.py``.
