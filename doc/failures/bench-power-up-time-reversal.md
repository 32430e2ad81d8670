# Power-up case: time reversals where an output of the logic changed

The power-up case's first harness passed missca_logic's trim code and calibrated straight to ngspice. Every run at ff_hot whose calibration took 28 rows (requests 60, 75, 90 and 200 us after the supplies were up, 2026-12-24 03:40 to 04:24 UTC, schematic) was voided by a time reversal of about 1 ns that the Icarus shim reported on the calibration's last clock, where calibrated rose and the kept code replaced the code under trial. The analog side was quiet there and took steps of about 2 ns, and ngspice took back the step in which the logic's output had changed. Edges of 50 ps and 20 ps on the trim bridges in place of 1 ns left the same reversal and stopped the run with a collapsed time step at trim1_logic, and in the next harness, whose held code started unknown, its change on the first clock drew reversals of about 1 ns at tt and ss_cold in the same way (04:42 UTC).

The harness now changes no output on those clocks. The ramp takes the trim code one clock late, in the first count of a row's auto-zero, from a register that starts at the logic's code after reset and holds the code under trial once calibrated rises, and the harness prints the kept code and the time at which calibrated rose. A 5 ns print step in place of 2 ns halved the run, but drew reversals of 1 to 1.5 ns within the calibration in two of eight runs, so the bench keeps 2 ns.
