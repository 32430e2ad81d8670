column power over one row
.include conditions.spice
.include array.spice
.include ../spice/column.spice
.options method=gear reltol=1e-4

vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvddpix vddpix 0 {vdd}
vcolumn_vdda vdda column_vdda 0
vcolumn_vddl vddl column_vddl 0
vbias_vdda vdda bias_vdda 0

* bias from the bench reference current
iiref bias_vdda iref_source {iref}
rirefsource iref_source 0 100meg
rirefseries iref_source iref 10k
xbias iref vbp vbpc vcl vref vbr vbrc vbf bias_vdda 0 bias

* one row: auto-zero 1 us, release, preset, reset conversion of 128 counts, transfer of 1 us,
* signal conversion of 1152 counts and the margin
vaz_logic az_source 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
raz_logic az_source az_logic 1k
xaz_up az_logic az vddl 0 vdda 0 level_up
vreset_logic reset_source 0 pwl(0 {vddl} 1.2u {vddl} 1.201u 0 2.48u 0 2.481u {vddl} 3.48u {vddl} 3.481u 0 15u 0 15.001u {vddl})
rreset_logic reset_source reset_logic 1k
xreset_up reset_logic reset vddl 0 vdda 0 level_up
vhold_logic hold_source 0 pwl(0 {vddl} 1.2u {vddl} 1.201u 0 2.48u 0 2.481u {vddl} 3.48u {vddl} 3.481u 0 15u 0 15.001u {vddl})
rhold_logic hold_source hold_logic 1k
xhold_up hold_logic hold vddl 0 vdda 0 level_up
vtrim_logic trim_logic 0 0
xtrim_up trim_logic trim_low vddl 0 vdda 0 level_up
vtrim_high trim_high_logic 0 {vddl}
xtrim_high_up trim_high_logic trim_high vddl 0 vdda 0 level_up
vvrst vrst_source 0 pwl(0 {ramp_rest} 1.1u {ramp_rest} 1.101u {ramp_rest-64*lsb})
rvrst vrst_source vrst 100
xramp ramp vrst reset hold trim_low trim_low trim_low trim_low trim_low trim_high vbr vbrc vbf vdda 0 ramp_generator

* pixel at reset, then half scale after the transfer
vfd fd_source 0 pwl(0 {fd_reset} 2.6u {fd_reset} 2.7u {fd_reset-0.58})
rfd fd_source fd 1k
xpixel fd pix vddpix 0 vbn pixel
isink vdda vbn 5u
xsink_master vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
cvbn vbn 0 1p

xvictim pix ramp vref vbp vbpc vcl az cmp_l column_vdda 0 column_vddl 0 column
cload cmp_l 0 5f

.tran 2n 15.6u
.meas tran analog_ua avg i(vcolumn_vdda) from=0 to=15.6u
.meas tran logic_ua avg i(vcolumn_vddl) from=0 to=15.6u
.meas tran bias_ua avg i(vbias_vdda) from=0 to=15.6u
.meas tran edges when v(cmp_l)={vddl/2} rise=2
.meas tran column_uw param='(vdd*analog_ua + vddl*logic_ua + vdd*bias_ua/256)*1e6'
.end
