# Power bench: no operating point with the sampled sink bias

The clean-clone CI after the logic clock change stopped the power bench at its operating point at tt (gmin and source stepping failed, then 'Transient op failed, timestep too small'). The pixel model's sink now holds its bias on a 1.35 pF capacitor behind a sampling switch, and in the power bench the auto-zero line comes from the sequencer through d_cosim, whose outputs read low until the logic runs: the switch is off at the operating point and the hold node has no DC path. The array decks already carry a 1 TOhm shunt on every node; the power deck now does too. It then read 17.188 uW at tt (`signoff sim signoff/missca.toml power --corner tt`).
