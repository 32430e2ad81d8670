# Ramp generator: follower current source bowed the ramp

With its current source at l 1u, the follower's current fell as the ramp rose and its gate-source voltage fell with it, so the ramp read 0.79 LSB of endpoint INL against 0.15 LSB on the integrator. A longer follower (l 0.8u) made it worse, which pointed at the source rather than the follower. The source and its bias master now use w 10u, l 4u units, and the ramp INL fell to 0.57 to 0.65 LSB over the corners in the ramp check deck.
