stage 2 supply and ground current around the output edge
.include conditions.spice
.options method=gear reltol=1e-4

* supplies, with stage 2 on its own ammeters
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda2 vdda vdda2 0
vgnda2 gnda2 0 0

* bias from the bench reference current
iiref vdda iref_source {iref}
rirefsource iref_source 0 100meg
rirefseries iref_source iref 10k
xbias iref vbp vbpc vcl vref vbr vbrc vbf vdda 0 bias

* auto-zero through its control shifter
vaz_logic az_source 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
raz_logic az_source az_logic 1k
xaz_up az_logic az vddl 0 vdda 0 level_up

* pixel held, ramp from 80 lsb below the crossing at one lsb per count
vpix pix_source 0 1.7
rpix pix_source pix 2k
cpix pix 0 2p
vramp ramp_source 0 pwl(0 1.4 1.1u 1.4 1.101u {1.4-80*lsb} 1.2u {1.4-80*lsb} 3.6u {1.4+160*lsb})
rramp ramp_source ramp 300

* an even column: the plate held on vref
xinput pix ramp vref inp inn vdda vdda 0 input_network
xcomparator inp inn az vbp vbpc vcl out vdda 0 vdda2 gnda2 comparator
xshifter out cmp_l vddl 0 level_shifter
cload cmp_l 0 5f

.tran 1n 3.6u
.control
run
wrdata stage2.data v(cmp_l) i(vvdda2) i(vgnda2) v(ramp)
.endc
.end
