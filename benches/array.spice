* test array around the victim column

* ground and supply rails
* metal2, 1280 um by 22.5 um: 56.9 squares, 613 fF to the substrate from the kit's
* magic extraction rules (18.2 aF/um2 area, 34.8 aF/um edge), cut in 16 segments
.subckt rail NEAR FAR params: ohm=5 farad=613f
r1 NEAR n1 {ohm/16}
c1 n1 0 {farad/16}
r2 n1 n2 {ohm/16}
c2 n2 0 {farad/16}
r3 n2 n3 {ohm/16}
c3 n3 0 {farad/16}
r4 n3 n4 {ohm/16}
c4 n4 0 {farad/16}
r5 n4 n5 {ohm/16}
c5 n5 0 {farad/16}
r6 n5 n6 {ohm/16}
c6 n6 0 {farad/16}
r7 n6 n7 {ohm/16}
c7 n7 0 {farad/16}
r8 n7 n8 {ohm/16}
c8 n8 0 {farad/16}
r9 n8 n9 {ohm/16}
c9 n9 0 {farad/16}
r10 n9 n10 {ohm/16}
c10 n10 0 {farad/16}
r11 n10 n11 {ohm/16}
c11 n11 0 {farad/16}
r12 n11 n12 {ohm/16}
c12 n12 0 {farad/16}
r13 n12 n13 {ohm/16}
c13 n13 0 {farad/16}
r14 n13 n14 {ohm/16}
c14 n14 0 {farad/16}
r15 n14 n15 {ohm/16}
c15 n15 0 {farad/16}
r16 n15 FAR {ohm/16}
c16 FAR 0 {farad/16}
.ends rail

* signal and bias lines along the rail, seen from the far end
* metal3 at 88 mohm/sq: a 1 um line is 113 ohm and about 96 ff over 1280 um
.subckt line NEAR FAR params: ohm=113 farad=96f
r1 NEAR n1 {ohm/5}
c1 n1 0 {farad/5}
r2 n1 n2 {ohm/5}
c2 n2 0 {farad/5}
r3 n2 n3 {ohm/5}
c3 n3 0 {farad/5}
r4 n3 n4 {ohm/5}
c4 n4 0 {farad/5}
r5 n4 FAR {ohm/5}
c5 FAR 0 {farad/5}
.ends line

* pixel source follower with its row select, column line and current sink
* the sink sits on the column's own ground with its gate biased from the pad, so a
* ground step at the column moves the pixel output as it would on a chip. each sink
* samples that bias during auto-zero and holds it through the row (column bias sampling,
* after Hyeon et al., "A Low-Power CMOS Image Sensor With Multiple-Column-Parallel Readout
* Structure", Section III): a shared line would carry the steps of 255 column lines into
* every sink. the hold capacitor returns to the pad ground, as the line did, and is large
* (1.35 pf) because the sink's own gate-drain capacitance pulls it with the column line's fall
.subckt pixel FD PIX VDDPIX GNDA VBN AZ
xfollower VDDPIX FD source GNDA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xselect source VDDPIX top GNDA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
rline1 top l1 400
cline1 l1 GNDA 400f
rline2 l1 l2 400
cline2 l2 GNDA 400f
rline3 l2 l3 400
cline3 l3 GNDA 400f
rline4 l3 l4 400
cline4 l4 GNDA 400f
rline5 l4 PIX 400
cline5 PIX GNDA 400f
xsample VBN AZ hold GNDA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xhold hold 0 cap_cmim w=30u l=30u m=1
xsink PIX hold GNDA GNDA sg13_hv_nmos w=2u l=4u ng=1 m=1
.ends pixel

* the capture registers' clock load on CMP_L: the first cell of the capture logic, and
* behind it 24 clock pins of 2.8 ff (two 11-bit counts and two valid bits), the flag's
* data pin and about 20 ff of wire, all on the column's own logic supply
.subckt capture_load CMP_L VDDL GNDL
xbuffer clock CMP_L VDDL GNDL sg13g2_buf_1
cclock clock GNDL 90f
.ends capture_load
