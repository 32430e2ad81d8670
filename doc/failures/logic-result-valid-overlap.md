# Logic: result_valid one clock into the next row

The first top registered result_valid from the sequencer's readout line, so it fell one clock after the readout ended. With rows back to back, the next row's auto-zero clears the capture registers on that same edge, and for its last clock result_valid stood beside a cleared result (1023 with over_range). The logic bench's check that the result holds while it is valid found it once, in the phase-order rows. result_valid is now the AND of the readout and phase registers, which is high exactly through the readout of a normal row.
