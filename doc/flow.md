# Logic layout flow

The logic top missca_logic (the global Gray counter, the row sequencer, the start-up calibration, one column's capture registers and the readout subtraction) is placed and routed by the stock OpenROAD flow of the ihp-sg13g2 platform, from the unchanged RTL in rtl/, for a 100 MHz count clock at 1.2 V. One script, `flow/run.sh`, runs the flow into build/flow/orfs and then times, checks and measures the routed database into build/flow/signoff. The flow bench (`python3 -m missca.flow`, bench `flow` in the column's sign-off configuration) runs that script, reads its reports and prints the figures. Every run starts from an empty folder, uses one thread, and takes about five minutes, almost three of them in detailed routing. The layout holds one column's capture logic; the count bus along the 256 columns of the array is not part of it.

## Flow settings

The settings are in flow/config.mk. Those that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (casts, enumerations, automatic functions) |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.60 | at 50% detailed routing took 40% longer |
| CORNERS | slow fast | repair works on both corners, not on the typical one alone |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin for the sign-off derate, which the flow does not apply |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 holds for the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired once the tree is built, with the constraints read again under MISSCA_SDC, because the flow drops SDC_FILE before that step |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells after routing |
| NUM_CORES | 1 | one thread in every tool that has a setting |

## Constraints

The constraints are in flow/constraint.sdc.

| Item | Constraint |
|---|---|
| clock | 10 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold, propagated once the tree is built |
| cmp | 10 ns clock on the comparator edge, which clocks the capture registers |
| opening | generated from clock on the sequencer's opening register, which clocks the column's opened_high flag on its fall |
| start_row, calibrate_request, reset_n | input delay 2 ns against clock, driven by sg13g2_buf_4 |
| every output | output delay 2 ns against clock, 10 fF load |
| clock to cmp | set_max_delay -ignore_clock_latency 5 ns, hold cut |
| cmp to clock | set_max_delay -ignore_clock_latency 10 ns, hold cut |
| cmp to opening | set_max_delay -ignore_clock_latency 10 ns, hold cut |
| cmp_bottom, cmp_top | input delay 0 against clock, set_max_delay 10 ns, hold cut |
| fanout | at most 8 |

The capture registers sample the registered Gray count at the comparator edge, at any moment of a count, so the crossing from clock to cmp is asynchronous by design. A sample taken while the count changes resolves to one of two neighbouring counts only while every bit arrives within half a count of the others, so that crossing is bounded to 5 ns rather than cut. The sequencer's clear_n and phase cross the same way and are bounded alike. The captured counts are read through the readout subtraction long after the window, and are bounded to one count. The opened_high flag samples the comparator's level as the opening pulse falls, at the end of a window's first count, and is read only at the readout, so that crossing is bounded to one count as well. The reference columns' edges enter the calibration through two-stage synchronisers, and their input delay of zero only gives the bound an arrival. The reset is taken as synchronous to the count clock, so its release is timed for recovery against clock.

## Sign-off of the routed logic

The routed database (6_final.odb) is timed with OpenSTA inside OpenROAD, one corner loaded in each session, with parasitics that OpenRCX extracts afresh from the flow's IHP rules. The wires' resistance and capacitance are scaled 11% up at the slow corner and 11% down at the fast corner. A derate of 0.95 early and 1.05 late applies to cells and nets, and recovery and removal are checked. The bench stops unless check_setup and the slew, capacitance and fanout checks are clean at both corners, so that no endpoint goes untimed.

| Corner | Liberty | Wire RC |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | +11% |
| fast | sg13g2_stdcell_fast_1p32V_m40C | -11% |
| typical, power only | sg13g2_stdcell_typ_1p20V_25C | nominal |

The violation count is the detailed router's last count, which its report must list entry by entry, plus the nets that check_antennas finds on the routed database. A missing report, or a router log without a count, stops the bench.

Power is reported at the typical corner with the switching activity of one row of 1752 counts. The count runs through 1472 of them, so Gray bit k toggles once every 2^(k+1) counts (the top bit every 1024) and binary bit k once every 2^k. The comparator rises once in each of the two conversions, each captured bit changes once a row on average, and the other inputs switch twice a row. The capture figure is the column's 24 capture registers and its opened_high flag with the cells of their data fan-in short of other registers (the enable multiplexers and the count buffers that feed them). The power step sets the opening clock to two pulses a row, as the comparator's. The column's load on the count bus is charged to the count's drivers, and the rest of the logic is shared by every column.

## Results

Figures from `signoff sim signoff/missca.toml flow --corner tt --samples 0` on 2026-12-23 between 09:49 and 09:54 UTC (278 s for the flow), on the logic whose captures take an edge only inside their window, with the opened_high flag on the opening clock. The second column gives `python3 -m missca.flow` on a clean copy of the logic before that change (commit 7202e11), between 09:49 and 09:53 UTC, which repeated the figures of the run of 2026-12-22 at 18:55 UTC.

| Figure | Value | Before the window rule | Row |
|---|---|---|---|
| worst setup slack, slow corner | 2.135 ns | 1.954 ns | flow_setup, at least 0 |
| worst hold slack, fast corner | 0.107 ns | 0.107 ns | flow_hold, at least 0 |
| routing and antenna violations | 0 | 0 | flow_violations, at most 0 |
| cells, fill excluded | 1629 | 1531 | |
| standard-cell area | 24041 um2 | 23043 um2 | |
| whole logic power, typical | 1810 uW | 1379 uW | |
| one column's capture logic, typical | 0.94 uW (0.43 uW in the 25 registers) | 1.01 uW (0.54 uW in the 24 registers) | |
| one column's capture logic, area | 1831 um2 in 76 cells | 1667 um2 in 67 cells | |

The whole logic's power is mostly its 193 sequential cells and their clock tree at 100 MHz, none of it gated. It is drawn once for the array, while the capture figure is drawn by each of the 256 columns. The capture logic's area, at the plan's column pitch of 5 um, is 366 um of column height.

The power step now sets the activity of the sequencer's control registers (clear_n, phase, count_enable with the window merged into it, count_load, opening and the other phase controls) to two changes a row. Left to propagation, as before, their activity on the new logic came out near the count's, and the capture figure read 41 uW, most of it in the buffers of clear_n. The whole logic's figure rose from 1379 to 1810 uW, 288 uW of it in combinational cells (3.9 uW before), mostly the sequencer's next-state logic, whose activity the step propagates. The same logic with phase raised at the start of the transfer, as before, read 1812 uW (a patched copy, `python3 -m missca.flow`, 09:56 to 10:01 UTC), so phase's new timing is not the cause. That rise is an estimate of propagated activity and has not been traced further. The first run with opened_high on the count clock read 4.3 uW in that one register, and one with the opening clock modelled at half a count read 0.37 ns of setup slack on the recovery of clear_n at the flag. The generated clock now falls a whole count after it rises, as the opening register does.
