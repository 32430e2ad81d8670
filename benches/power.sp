column power over one row
.include conditions.spice
.include array.spice
.include ../spice/column.spice
* the pixel's hold node floats at the operating point while the logic holds auto-zero low
.options method=gear reltol=1e-4 rshunt=1e12

vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvddpix vddpix 0 {vdd}
vcolumn_vdda vdda column_vdda 0
vcolumn_vddl vddl column_vddl 0
vbias_vdda vdda bias_vdda 0
vramp_vdda vdda ramp_vdda 0

* bias from the bench reference current
iiref bias_vdda iref_source {iref}
rirefsource iref_source 0 100meg
rirefseries iref_source iref 10k
xbias iref vbp vbpc vcl vref vbr vbrc vbf bias_vdda 0 bias

* one row from the sequencer in Icarus, started by the first count clock edge after reset, at 10 ns.
* the count clock reaches only the logic, so it stays digital: an analog clock source made the run ten
* times longer for the same figure
.param row_start=10n
vclock_control clock_control 0 0
aclock clock_control clock_d count_clock
.model count_clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
vreset_n reset_n_source 0 pwl(0 0 4n 0 5n {vddl})
rreset_n reset_n_source reset_n 1k
vstart start_source 0 {vddl}
rstart start_source start 1k
vcalibrate calibrate_source 0 0
rcalibrate calibrate_source calibrate 1k
asequencer_inputs [reset_n start calibrate] [reset_n_d start_d calibrate_d] sequencer_input_bridge
.model sequencer_input_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
asequencer [clock_d reset_n_d start_d calibrate_d] [az_d ramp_release_d preset_d clear_n_d count_enable_d
+ count_load_d phase_d window_d readout_d row_done_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"] delay=10p
* the harness gives the ramp control as its complement, so that the operating point holds the ramp
aaz_bridge [az_d] [az_source] control_bridge
.model control_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n
aramp_reset_bridge [ramp_release_d] [ramp_reset_source] complement_bridge
.model complement_bridge dac_bridge out_low={vddl} out_high=0 out_undef={vddl/2} t_rise=1n t_fall=1n
raz_logic az_source az_logic 1k
xaz_up az_logic az vddl 0 vdda 0 level_up
rreset_logic ramp_reset_source reset_logic 1k
xreset_up reset_logic reset vddl 0 vdda 0 level_up
rhold_logic ramp_reset_source hold_logic 1k
xhold_up hold_logic hold vddl 0 vdda 0 level_up
vtrim_logic trim_logic 0 0
xtrim_up trim_logic trim_low vddl 0 vdda 0 level_up
vtrim_high trim_high_logic 0 {vddl}
xtrim_high_up trim_high_logic trim_high vddl 0 vdda 0 level_up
* the reset level steps 64 lsb down on the sequencer's preset line
avrst [preset_d] [vrst_source] vrst_bridge
.model vrst_bridge dac_bridge out_low={ramp_rest} out_high={ramp_rest-64*lsb} out_undef={ramp_rest} t_rise=1n t_fall=1n
rvrst vrst_source vrst 100
xramp ramp vrst reset hold trim_low trim_low trim_low trim_low trim_low trim_high vbr vbrc vbf ramp_vdda 0 ramp_generator

* pixel at reset, then half scale after the transfer
vfd fd_source 0 pwl(0 {fd_reset} {row_start+3.56u} {fd_reset} {row_start+3.66u} {fd_reset-0.58})
rfd fd_source fd 1k
xpixel fd pix vddpix 0 vbn az pixel
isink vdda vbn 5u
xsink_master vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
cvbn vbn 0 1p

* an even column: the plate held on vref
xvictim pix ramp vref vbp vbpc vcl az cmp_l column_vdda 0 column_vddl 0 column_vdda 0 column
cload cmp_l 0 5f

.tran 2n {row_start+17.52u}
.meas tran analog_ua avg i(vcolumn_vdda) from={row_start} to={row_start+17.52u}
.meas tran logic_ua avg i(vcolumn_vddl) from={row_start} to={row_start+17.52u}
.meas tran bias_ua avg i(vbias_vdda) from={row_start} to={row_start+17.52u}
.meas tran edges when v(cmp_l)={vddl/2} rise=2
.meas tran column_uw param='(vdd*analog_ua + vddl*logic_ua + vdd*bias_ua/256)*1e6'

* shared blocks, quoted beside the column
.meas tran ramp_ua avg i(vramp_vdda) from={row_start} to={row_start+17.52u}
.meas tran ramp_generator_uw param='vdd*ramp_ua*1e6'
.meas tran bias_uw param='vdd*bias_ua*1e6'
.end
