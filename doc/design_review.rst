Design review
=============

The plan of MISSCA was reviewed before design work by reviewers who had only the specification and the
plan, and a second review of the plan followed. Each case below held for the plan. The table gives the
failing case, its severity, the fix that the design carries, and the bench, row or test in this repository
that covers it, or the pending key where the part is not built yet.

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
     - the conversion bench's trim search makes the seventh comparison; calibration logic and the
       full_scale row are pending (``calibration``, ``missca:spec:full_scale``)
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
     - conversion bench trim search at every corner; calibration pending (``calibration``)
   * - R8
     - Auto-zero release and the 64-LSB ramp step on one edge store 70% of the step.
     - medium
     - Auto-zero releases first, the ramp is preset 100 ns later and counts 100 ns after that.
     - conversion bench order through level_up; offset row
   * - R9
     - Codes limited to 0..1023 wrap dark pixels to 1023 and lose pixels beyond 1.09 V.
     - medium
     - A signed 12-bit result with an over-range flag.
     - capture logic bench (-1, 0, 1023 and over range)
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
     - conversion bench, rows function_typical, function and function_mismatch; the model side is pending
       (``model``, ``missca:spec:model_agreement``)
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
       window. The estimate misses the limit at ff_hot.
     - noise bench, row noise; open at ff_hot (``missca:spec:noise``)
