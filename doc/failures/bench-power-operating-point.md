# Power bench: no operating point with the sequencer in d_cosim

The first power run with the row phases from the sequencer stopped at the operating point (gmin and source stepping failed, then 'Transient op failed, timestep too small'). d_cosim's outputs read 0 until the logic runs, through the operating point too, so the ramp generator's reset and hold were low and the integrator had no DC solution. The old deck held the ramp at the operating point. The harness rtl/sequencer_cosim.sv now gives the ramp control as its complement (ramp_release) and the bench bridges it back with inverted levels, so that the operating point holds the ramp as before. The second run then took 199 s against 18 s, because the analog count clock's edges set about 6,200 breakpoints. The clock reaches only the logic, so it is now a digital oscillator (d_osc) with its first rising edge at 10 ns. The run takes 21 s and reads 17.2146 uW against 17.2042 uW with the bench's own sources, at tt.
