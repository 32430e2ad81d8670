# Collapsed time step at the reference current's node

At ff_hot the interference bench's case reset_1 and the model bench's comparator deck stopped with "Timestep too small" at the node iref_source, about 1 us into the reset window as 127 columns flipped together. That node joins the bench's ideal reference current to its 100 MOhm and 10 kOhm and had no capacitance. A 1 TOhm shunt on every node alone did not carry the model deck through. The array decks now put 1 pF on the reference's pad, and a deck whose step still collapses runs once more with its largest step held to half the print step. The failing deck passed at a 1 ns and at a 0.5 ns largest step.
