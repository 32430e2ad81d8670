# Array runs with the capture logic five times slower than without

The landing CI of the timing shift ran out of time: the interference bench had not finished after 25 minutes at any corner, while the model bench's array conversions took about 3 minutes each. A conversion with the capture logic took 125 s at tt and the same deck without it 19 s. The bench clock was an analog pulse source with 1 ns edges, so ngspice broke its time step at four corners of every 10 ns count and crept up after each; the deck held 25,000 time points against 3,900. The clock is now a d_source vector file with the edges at the times where the analog clock left its input bridge, so the logic sees the same clock and the analog solver no longer steps on it. The same deck then took 26 s, read the same code (512) and moved the victim's edge code by 0.012 counts.
