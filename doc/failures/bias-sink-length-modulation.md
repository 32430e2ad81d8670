# Bias: NMOS sinks about 3% high

With plain NMOS sinks (w 4u, l 8u) mirrored from a reference diode at 0.8 V, the unit PMOS on VBP gave 1.03 uA and the ramp source 2.6% more than its nominal, because the sink drains sit 1 to 1.5 V above the diode. Each sink now has a cascode whose gate is the top of a stacked reference diode, so every sink drain matches the diode. The bias check deck then gave 1.010, 1.007 and 1.014 uA at tt, ss_cold and ff_hot.
