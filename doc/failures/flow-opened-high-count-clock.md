# Logic flow: the under-range flag on the count clock

The first opened_high flag sampled the comparator on the 100 MHz count clock, enabled through the first count of each window. The flow's power step read 4.3 uW in that one register at typical, four times the rest of the column's capture logic, drawn by each of the 256 columns. The flag is now clocked by the fall of the sequencer's opening pulse, twice a row. The flow needs a generated clock for it, and the first one, a copy of the count clock, placed the pulse's fall half a count after its rise, so the recovery of clear_n at the flag read 0.37 ns of slack at the slow corner. The generated clock now falls a whole count after it rises, as the register does, and the worst setup slack is 2.135 ns. The power step also failed at first, because the register's data fan-in reaches the cmp port, which stands for the top instance, and the area sum found no cell of that name.
