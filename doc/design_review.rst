Design review
=============

The plan of MISSCA was reviewed before design work by reviewers who had only the specification and the
plan, and a second review of the plan followed. Each case in those two tables held for the plan. The first
cut of the whole column was then reviewed from its netlists, benches and runs, and the level shifter and
comparator that its repair changed had a review of their own. The table gives the
failing case, its severity, the fix that the design carries, and the bench, row or test in this repository
that covers it, or the pending key where the part is not built or not met.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A compensation branch that mirrors the other diode node lets i1 + i2 follow the pair's split, a 50%
       static step that a bench comparing two end states cannot see.
     - high
     - Stage 2 has a cascoded current-source load and a PMOS clamp from its output to GNDA2, so
       i2 = I_L - i1 by Kirchhoff's current law in both states and between them.
     - stage2 bench (windows 2, 8, 32 and 56 counts after the edge), rows stage2_step and
       stage2_step_mismatch; interference
   * - R2
     - A level shifter whose first stage runs on VDDA and GNDA draws crowbar current during the slow edge
       and all of auto-zero, 1.2 mV on the victim's ground.
     - high
     - The level shifter has no VDDA or GNDA pin and reads the clamped output with a thick-gate inverter on
       VDDL.
     - level_shifter ports; interference
   * - R3
     - A stage 2 load swinging 3.3 V couples through its gate-drain capacitance onto VBP, a 2.2 LSB shift in
       the victim.
     - high
     - Cascoded load, output clamped to about 1.5 V, bias lines modelled along the rail with their
       decoupling.
     - interference
   * - R4
     - A 7 MHz noise bandwidth gives 410 to 590 uVrms for one CDS pair.
     - high
     - The band is limited at the stage 2 output by a capacitor to GNDA2, after the diode nodes.
     - noise at every corner; the delay and stage2 benches print the delay
   * - R5
     - A six-step binary trim search ends up to one trim step off, over the full-scale limit at ff_hot.
     - medium
     - A seventh comparison keeps the nearer code; each trial averages four conversions.
     - the conversion bench's trim search makes the seventh comparison; the logic bench checks the
       calibration against an exhaustive search of the model's full scale and runs the seventh comparison
       both ways (row logic_bench, planted fault seventh_comparison_farther); the fullscale bench runs the
       calibration on the model and reruns the transistor ramp at its code (row full_scale)
   * - R6
     - A synchronous counter in each column draws about 39 uW at 100 MHz.
     - medium
     - One global Gray count and two 11-bit capture registers per column, subtraction in the readout.
     - capture logic in rtl/ and its Icarus bench; power row
   * - R7
     - At ss_cold the top reference crosses past the 1152-count phase, so calibration stalls.
     - high
     - Calibration has its own 1536-count phase and a missing edge counts as too slow; corner conversions run
       at a trim code found on the transistor ramp.
     - conversion bench trim search at every corner; the logic bench's slow ramp, whose first trial leaves
       the top reference without an edge (row logic_bench)
   * - R8
     - Auto-zero release and the 64-LSB ramp step on one edge store 70% of the step.
     - medium
     - Auto-zero releases first, the ramp is preset 100 ns later and counts 100 ns after that.
     - conversion bench order through level_up; offset row; the logic bench times the sequencer's edges
       (row logic_bench); the power bench takes its phases from the sequencer
   * - R9
     - Codes limited to 0..1023 wrap dark pixels to 1023 and lose pixels beyond 1.09 V.
     - medium
     - A signed 12-bit result with an over-range flag.
     - capture logic bench (-1, 0, 1023 and over range); the logic bench converts -1.5 and -2 LSB, 0, 0.5 V,
       1 V and 1.2 V on the model (row logic_bench)
   * - R10
     - A neighbour copy that multiplies only MOS devices passes a current check while every kick falls 255
       times.
     - medium
     - The copy check compares charge from RAMP, PIX, VREF and VBP for a 10 mV step and from VDDA in a flip,
       each 255 times within 2%, and the bench stops otherwise.
     - neighbour copy check in the conversion and interference benches; test_check_fails_on_unmultiplied_capacitors
   * - R11
     - The charge of 255 stage 2 output nodes crosses the rail at each flip.
     - medium
     - The clamp limits the swing to about 1.5 V and the band-limiting capacitor returns its charge to GNDA2.
     - interference
   * - R12
     - The longest run was misnamed.
     - low
     - The full-row power run is the longest plain deck; the conversion bench is the longest command.
     - CI time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A window whose count is preset from a straight slope removes the ramp's bow from every transistor
       code, so a column 2.3 LSB off passes the 2 LSB function row and a correct model misses model
       agreement.
     - high
     - Each window's count is preset from the full-length transistor ramp at the same trim code, corner and
       load: a short ramp run from the window's own start level finds the level that the ramp has after 40
       counts, and the count is the time at which the full-length ramp reaches that level. No slope is
       used. The bench stops when the window's ramp in the array strays more than 0.25 counts from that
       prediction.
     - conversion bench, rows function_typical, function and function_mismatch; the model bench converts
       the array as the conversion bench does (row model_agreement)
   * - S2
     - A delay bench that gives both crossings the same run-in hides a band limit on the diode nodes, about
       7 ns against the 5 ns limit.
     - medium
     - The delay bench crosses at code 0 after the row's own 64-count run-in and at the top of the range
       after about a thousand counts of the same transistor ramp, and takes each crossing where the
       comparator's own input difference returns to its auto-zero value. The band limit sits at the stage
       2 output.
     - delay bench, row delay_difference
   * - S3
     - With the band limit at the stage 2 output, a .noise run at a settled trip point reports the
       budgeted 1 MHz bandwidth, while the output integrates for only 20 to 25 counts, so the comparator's
       thermal noise is about 354 uV rather than 250.
     - high
     - The noise bench holds the stage 2 output at mid swing and reads its short-circuit current noise,
       referred to the pixel, and weights that spectrum by a box average over the integration time that a
       transient at the same corner measures (crossing to level shifter edge) and by the CDS difference.
       The measured integration time is 28 to 34 counts, inside the 64-count run-in and the 128-count reset
       window.
     - noise bench, row noise at every corner; the crossings record

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The conversion bench preset each window from the integrator, while the columns see the far end of the
       ramp line after the follower. At half scale and tt the bench read 513 against 511.94 counts, and near
       the top of the range about 2.5 LSB high, so about one count of every function figure was the window
       method.
     - high
     - Each window's count is preset where the far end of the ramp line reaches the victim's crossing
       level, from a ramp-only run under the array's own control plan, repeated until both windows agree
       with the full-length ramp within 0.01 counts. The reset window starts 200 ns after its preset. After
       the array run the bench stops if the count at the crossing strays more than 0.1 counts. The line
       still rises up to 1% fast inside the signal window while the follower's bias recovers, which
       shortens the delay by about 0.14 counts at the top of the range.
     - conversion bench, rows function_typical, function and function_mismatch; the sweep record
   * - L2
     - function_mismatch's reason named the C_pix to C_ramp ratio alone, while its worst sample (2.13 LSB)
       carried the L1 offset too.
     - medium
     - Re-measured after L1: 0.20 to 1.65 LSB over the five samples at dark and half scale, so the input
       network keeps its units. At 990 mV the five samples read -0.66 to +1.70 LSB on the present design,
       the ratio's 0.18% sigma being most of the error; the first cut had read 2.65 LSB there. Units of four
       times the area would halve the ratio's part at four times the ramp line's load, and stopped the window
       check in their one trial.
     - row function_mismatch; the sweep record's mismatch table
   * - L3
     - Interference read 0.543 LSB at ff_hot with every neighbour crossing with the victim. The stage 2
       output approaches the level shifter's threshold at about 2 V/us for some 36 counts, and the crowbar
       current of 256 thick-gate inverters bounced VDDL and GNDL by 2 mV over that time.
     - high
     - A level shifter whose first stage pulls against a current source and commits, with a second stage
       that draws the same current in either state, so VDDL and GNDL carry no crowbar. A second path, each
       neighbour's tail dragging its INN through the input pair's well capacitance and so VREF through
       C_ref, was removed by tying the pair's wells to VDDA. On the extracted comparator a local decoupling device
       of about 110 fF from VDDL to GNDL in each shifter supplies the charge of its commit.
     - interference at every corner, on the extracted comparator; the design notes on interference
   * - L4
     - Noise at the fast, hot, low-supply crossing read 397 uVrms against 400.
     - medium
     - Stage 1 at 3 uA (1.5 uA a side, against the specification's "about 1 uA"), the pair's wells on VDDA
       for less input capacitance, and a band limit of MOS gate capacitance that follows the process of the
       shifter's threshold rather than the MIM corner.
     - noise at every corner; the crossings record
   * - L5
     - The comparator delay reached 40 counts (398 ns at ss, 3.0 V and 90 C), which leaves 24 counts of the
       reset window, before extraction adds capacitance on OUT.
     - medium
     - The shifter commits within nanoseconds of its threshold and the band limit follows the MOS process,
       which narrows the delay's spread. On the extracted comparator the delay bench reads 304 to 435 ns
       over corners and crossings, the longest at ss_high_cold, where the edge comes 105 counts into the
       128-count window.
     - delay and stage2 benches print the delay on the extracted comparator; the crossings record
   * - L6
     - The ramp buffer (500 uA) and the VREF follower (150 uA) draw power that the column power row leaves out
       by definition.
     - low
     - The datasheet quotes the shared blocks' power beside the column's, from the power bench.
     - power bench (ramp_generator_uw, bias_uw); the datasheet, Power
   * - L7
     - A fresh machine needed a pip install before ``make conversion``.
     - low
     - The Makefile installs the measurement scripts' packages (numpy, pytest, matplotlib) before anything
       that uses them.
     - .ci/run from an empty HOME; README

Review of the level shifter and comparator changes
--------------------------------------------------

The repair of L3 and L4 changed the level shifter's topology, the input pair's wells, the stage 1 current
and the band-limit capacitor. One reviewer who had only the specification and the changed plan worked cases
through them on decks of their own, with lumped rails and ideal bias, in 26 ngspice runs. No case stops the
circuit from working, and the start-up, headroom, output levels, hysteresis against noise and the band-limit
capacitance over corners were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - Stage 1 runs at 3 uA, 1.5 uA in each diode load, where the specification gives the pair's diode loads
       at about 1 uA; stages 1 and 2 draw 14.9 uW of the 20 uW column power at tt.
     - medium
     - Kept, and stated in the README. At 2 uA the noise at the fast, hot, low-supply crossing read 387 to
       397 uVrms against 400, with the delay held under 40 counts (design note on that crossing). The power
       row counts every branch of the column and its share of the bias block.
     - power; noise at every corner and crossing
   * - V2
     - The shifter is free of crowbar current only in its static states. Before the commit M7 fights M6
       (1.67 uA against 0.456 uA static in a slow sweep at tt and 1.32 V), and at the commit the output
       inverters draw a peak of 78 to 139 uA, about 20 fC an edge.
     - medium
     - Each shifter has a thin-gate decoupling device of about 110 fF from VDDL to GNDL that supplies the
       commit's charge locally; the contention and the peak stay. The interference bench carries every
       neighbour's shifter on the segmented VDDL and GNDL rails with the victim, and reads the result in
       the victim's edge time (0.213 LSB at ff_hot before the decoupling, 0.183 after).
     - interference at every corner, extracted comparator
   * - V3
     - With 255 neighbours committing together on lumped 5.85 Ohm logic rails without decoupling, GNDL rises by
       119 mV for about a nanosecond, and VDDL less GNDL falls to 1.0 V at ss, -25 C and 1.08 V.
     - medium
     - The local decoupling of V2. The bench's rails are distributed with their capacitance, and the
       victim's edge moves by less than the interference row allows. The capture registers and their clock load are not on those
       rails in the interference bench, which reads edge times.
     - interference; the capture logic's own bench
   * - V4
     - The threshold follows GNDL one to one and VDDL at 0.24 V/V, so 1 mV on GNDL moves the edge by 0.5 ns
       at the output's 2 mV/ns.
     - medium
     - None beyond V3. A threshold free of the logic rails needs a reference, which the shifter's four
       ports do not bring.
     - interference
   * - V5
     - The plan's figures were off: M1 carries 145 to 612 nA, the static thresholds are 0.615 to 0.823 V
       rising and 0.531 to 0.775 V falling, and the hysteresis is 33 to 102 mV.
     - low
     - The level shifter's design note gives the reviewer's corner figures.
     - design note on the level shifter threshold
   * - V6
     - The shifter's own delay is 8 to 15 ns after the static threshold at 18 mV/ns, not 5 to 7 ns.
     - low
     - Delay is quoted from the input's crossing only, and the noise estimate is weighted by the edge time
       that a transient at the same corner measures.
     - delay, stage2 and noise benches
   * - V7
     - With the wells on VDDA the pair still moves INN by 0.9 mV through the crossing (41% less than with the
       wells on the tail), about 0.23 pC into VREF from 255 columns.
     - low
     - VREF comes from a 150 uA follower with its line and decoupling, modelled in the test array.
     - interference
   * - V8
     - Stage 2's ground current dips by 12.8% for about 1 ns at the shifter's commit, charge returned through
       the shifter's input gate to GNDL.
     - low
     - None. The stage 2 step is taken on 8-count averages, and the row asks for the static current.
     - stage2_step

Review of the built specification
---------------------------------

The column with its comparator drawn, the model, the calibration, the logic through its flow and the
datasheet were reviewed from a clean-clone CI run, from the netlists, benches and documents, and from the
project's own decks rerun with inner nodes and other neighbour levels. All its figures came from the
extracted comparator with the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L8
     - The interference bench never let the neighbours cross in the reset window, where on a chip every
       column crosses together. With all 255 neighbours crossing the reset window with the victim, its code
       moved -0.19 LSB at tt and -0.375 LSB at ff_hot.
     - high
     - The bench converts both windows and takes the worst over neighbours crossing in the reset window, in
       the signal window and in both. The path was found by replaying each shared node into the victim
       (design note: Interference path in the reset window). The pixel sinks sample their bias during
       auto-zero and hold it through the row, and odd columns cross 46 to 113 counts after even ones through
       a shift capacitor on their input, so that only the 127 even neighbours commit with an even victim.
     - interference at every corner; parity bench, rows odd_even, shift_clear and shift_room
   * - L9
     - The signal window's worst lead lay between the bench's samples, and neighbours crossing after the
       victim were never run.
     - medium
     - Leads are searched from minus the victim's delay to +48 counts in each window mode on a coarse grid,
       then refined by golden section to a bracket of at most 0.02 counts. The peak was rerun once at a
       0.5 ns step outside CI (``python3 -m missca.interference --confirm``).
     - interference at every corner; its figures name each case and the worst lead of each mode
   * - L10
     - The level shifter is a schematic with guessed wire loads, and the View column said "transistors"
       where only the comparator is extracted.
     - medium
     - The README's and the datasheet's View column names the extracted block. Drawing the level shifter and
       the input network is the column layout's work.
     - layout_pitch on signoff/pending
   * - L11
     - The input pair is common centroid along one axis only, with unequal drain diffusions and auto-zero
       wiring.
     - low
     - None yet. It belongs to the redraw of the column at pitch.
     - layout_pitch on signoff/pending
   * - L12
     - The drawn comparator is 63 um by 44 um, too wide for a column-parallel array.
     - medium
     - None yet. The column strip at a 10 um pitch is not drawn.
     - layout_pitch on signoff/pending
   * - L13
     - The datasheet claimed that flipping neighbours do not step the ground under a converting column, and
       quoted the ramp's bow from one ramp after a preset.
     - low
     - The datasheet states the interference per window mode with the run that made each figure, and quotes
       the bow of the signal window of a whole row beside the lone ramp's.
     - datasheet; bow bench (row_inl_lsb, quoted)

Review of the timing shift
--------------------------

The column with the timing shift was reviewed from its benches, its runs and the logic's source, with a
second row run by hand on the ramp generator. The cases below are repaired. Its other cases (L14 to L19
and L21) belong to the column strip, the column's own sink and the gain mismatch, and are not yet in this
table; function_mismatch stands on signoff/pending meanwhile.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L20
     - Every row carried the previous row's ramp reset. The reset kicked VBF, the gate line of the ramp
       follower's source, which recovered in about 3.7 us, and the second row's CDS code read 1.1 to 1.3 LSB
       above the first.
     - high
     - The follower's bias master runs at 20 uA, ten times its former current, so VBF recovers within about
       0.3 us. A replica of the ramp master drives the ramp source's cascode gates alone, because the reset's
       kick on those gates otherwise reached VBR through the master's resistor.
     - rows bench (row_step, row_step_stretch); the conversion bench's pair behind a previous row
       (function rows)
   * - L22
     - The capture registers were qualified by phase alone. An edge after the signal window had closed was
       captured at count 0 and read minus the reset count with over_range low, and a pixel more than 64 LSB
       above its reset level read differently in odd and even columns.
     - medium
     - A capture takes an edge only inside its window, so a late edge reads 1023 with over_range. A
       comparator already high as a window opens, or a result below -32, reads -32 with under_range in
       either parity. The model delivers an edge due within the comparator's reversal time of the ramp
       falling back, from a block run at the same corner.
     - logic bench (logic_bench) with the planted fault signal_capture_without_window; model bench
   * - L23
     - Capture registers' clock load on CMP_L: neighbours' commits dipped the far logic rails 160 mV under
       the victim's shifter, 0.30 LSB at ff_hot.
     - high
     - Threshold stages run from VDDL and GNDL through a 143 ns filter.
     - interference bench, image case
   * - L24
     - Calibration requested 2 us after power-up kept code 33 at ff_hot, 934.9 counts, while VREF and the
       ramp's bias lines still settled.
     - high
     - Least wait before calibrate_request in the datasheet's operating conditions.
     - fullscale bench, power-up case; full_scale_power_up
   * - L25
     - The noise estimate weighted 20 points a decade of .noise by the 80 kHz CDS weight, which
       aliased above 1 MHz: 5 to 7% low.
     - medium
     - Spectra interpolated onto 16 points a period first.
     - noise bench; the crossings record
