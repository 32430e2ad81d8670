comparator and ramp noise at the trip point
.include conditions.spice
.options method=gear reltol=1e-4

vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
iiref vdda iref_source {iref}
rirefsource iref_source 0 100meg
rirefseries iref_source iref 10k
xbias iref vbp vbpc vcl vref vbr vbrc vbf vdda 0 bias

* transient: integration time from the crossing to the level shifter edge
vaz_logic az_source 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
raz_logic az_source az_logic 1k
xaz_up az_logic az vddl 0 vdda 0 level_up
vpix_step pix_step_source 0 1.7
rpix_step pix_step_source pix_step 2k
cpix_step pix_step 0 2p
vramp_step ramp_step_source 0 pwl(0 1.4 1.1u 1.4 1.101u {1.4-64*lsb} 1.2u {1.4-64*lsb} 3.2u {1.4+131.3*lsb})
rramp_step ramp_step_source ramp_step 300
* even columns: the plates held on vref
xinput_step pix_step ramp_step vref inp_step inn_step vdda vdda 0 input_network
xcomparator_step inp_step inn_step az vbp vbpc vcl out_step vdda 0 vdda 0 comparator
xshifter_step out_step cmp_step vddl 0 level_shifter
cload_step cmp_step 0 5f

* noise: auto-zero balance held by noiseless resistors with a corner far below the band, stage 2 output held
* at mid swing so that its short-circuit current carries the noise that it would integrate
vpix pix 0 dc 1.7 ac 1
vramp ramp_source 0 1.4
rramp ramp_source ramp 300 noisy=0
vaz_off az_off 0 0
xinput pix ramp vref inp inn vdda vdda 0 input_network
xcomparator inp inn az_off vbp vbpc vcl out vdda 0 vdda 0 comparator
rbalance_p inp xcomparator.d1 1e10 noisy=0
rbalance_n inn xcomparator.d2 1e10 noisy=0
vout out_held 0 0.75
vsense out_held out 0
hsense sense 0 vsense 1

* ramp generator in hold, so its source current flows into the reset level and is read out there;
* the integrator is held at mid range by a noiseless resistor far below the band
* an ideal source on the integrator itself leaves no operating point with this cell
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
vrst_run vrst_run 0 {ramp_rest}
vsource_sense vrst_run vrst_sensed 0
hsource source_sense 0 vsource_sense 1
xramp ramp_run vrst_sensed trim_low trim_high trim_low trim_low trim_low trim_low trim_low trim_high vbr vbrc vbf vdda 0 ramp_generator
vintegrator integrator_level 0 {ramp_rest+0.5}
rintegrator xramp.integrator integrator_level 1e10 noisy=0
cramp_load ramp_run 0 13.1p

.tran 1n 3.2u
.control
set filetype=ascii
run
wrdata noise_step.data v(inp_step,inn_step) v(cmp_step)
noise v(sense) vpix dec 20 100 1g 1
write noise_comparator.raw noise1.all
noise v(source_sense) vpix dec 20 100 1g 1
write noise_ramp_source.raw noise3.all
noise v(ramp_run) vpix dec 20 100 1g 1
write noise_ramp_buffer.raw noise5.all
.endc
.end
