# Array benches: operating point lost on floating input networks

The first trim run of the conversion bench stopped with 'timestep too small' at its operating point. The ramp-only deck loads the ramp with the input networks of the victim and its 255 neighbours, and their INP and INN nodes, tied only through 1e12 Ohm, left the matrix so poorly conditioned that every bias node came out as nan. The loads now return through 1e9 Ohm, whose corner with the 200 fF of each node lies at about 1 kHz, far below the ramp's rate.
