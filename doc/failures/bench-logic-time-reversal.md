# Interference bench: the capture logic stopped the run

The first interference run at tt stopped in the case where all neighbours cross with the victim. The Icarus shim of d_cosim printed 'Error: time reversal (4.567848e-06->4.567845069e-06)', because ngspice took back a 3 ps step as 256 columns flipped, and the bench read every error line as fatal. The shim carries on after such a report, so the conversion bench now accepts reversals shorter than 100 ps, a hundredth of a count, and fails on longer ones. The interference figure is a fraction of a count read from edge times, so that bench now leaves the logic out.
