comparator delay at the bottom and the top of the range
.include conditions.spice
.include array.spice
.options method=gear reltol=1e-4

vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvddpix vddpix 0 {vdd}

* bias from the bench reference current
iiref vdda iref_source {iref}
rirefsource iref_source 0 100meg
rirefseries iref_source iref 10k
xbias iref vbp vbpc vcl vref vbr vbrc vbf vdda 0 bias

* controls from the 1.2 v domain: auto-zero, then the ramp preset 64 lsb low, then the ramp
vaz_logic az_source 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
raz_logic az_source az_logic 1k
xaz_up az_logic az vddl 0 vdda 0 level_up
vreset_logic reset_source 0 pwl(0 {vddl} 1.2u {vddl} 1.201u 0)
rreset_logic reset_source reset_logic 1k
xreset_up reset_logic reset vddl 0 vdda 0 level_up
vhold_logic hold_source 0 pwl(0 {vddl} 1.2u {vddl} 1.201u 0)
rhold_logic hold_source hold_logic 1k
xhold_up hold_logic hold vddl 0 vdda 0 level_up
vtrim_logic trim_logic 0 0
xtrim_up trim_logic trim_low vddl 0 vdda 0 level_up
vtrim_high trim_high_logic 0 {vddl}
xtrim_high_up trim_high_logic trim_high vddl 0 vdda 0 level_up
vvrst vrst_source 0 pwl(0 {ramp_rest} 1.1u {ramp_rest} 1.101u {ramp_rest-64*lsb})
rvrst vrst_source vrst 100
xramp ramp vrst reset hold trim_low trim_low trim_low trim_low trim_low trim_high vbr vbrc vbf vdda 0 ramp_generator
xramp_line ramp ramp_far line ohm=28 farad=141f
* the other 254 columns load the ramp as their input networks do: C_ramp in series with C_pix and C_shift
cneighbours ramp_far 0 13.1p

* bottom: a dark pixel crosses at code 0 after the 64-count run-in; both columns are even, their plates on vref
vfd_bottom fd_bottom_source 0 {fd_reset}
rfd_bottom fd_bottom_source fd_bottom 1k
xpixel_bottom fd_bottom pix_bottom vddpix 0 vbn az pixel
xinput_bottom pix_bottom ramp_far vref inp_bottom inn_bottom vdda vdda 0 input_network
xcomparator_bottom inp_bottom inn_bottom az vbp vbpc vcl out_bottom vdda 0 vdda 0 comparator
xshifter_bottom out_bottom cmp_bottom vddl 0 level_shifter
cload_bottom cmp_bottom 0 5f

* top: a pixel 0.97 v below its reset level crosses after about a thousand counts
vfd_top fd_top_source 0 pwl(0 {fd_reset} 1.05u {fd_reset} 1.15u {fd_reset-1.12})
rfd_top fd_top_source fd_top 1k
xpixel_top fd_top pix_top vddpix 0 vbn az pixel
xinput_top pix_top ramp_far vref inp_top inn_top vdda vdda 0 input_network
xcomparator_top inp_top inn_top az vbp vbpc vcl out_top vdda 0 vdda 0 comparator
xshifter_top out_top cmp_top vddl 0 level_shifter
cload_top cmp_top 0 5f

* pixel sinks biased from the pad
isink vdda vbn 5u
xsink_master vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
cvbn vbn 0 1p

.tran 2n 14u
.control
run
wrdata delay.data v(inp_bottom,inn_bottom) v(cmp_bottom) v(inp_top,inn_top) v(cmp_top)
.endc
.end
