comparator alone: stage 2 supply and ground current around the output edge
.include conditions.spice
.options method=gear reltol=1e-4

* supplies, with stage 2 on its own ammeters
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda2 vdda vdda2 0
vgnda2 gnda2 0 0

* bias: the bias block's masters, each fed by a bench current through 10 kOhm beside 100 MOhm
xmvbp vbp vbp vdda vdda sg13_hv_pmos w=2u l=12u ng=1 m=4
ivbp vbp_sink 0 {iref}
rvbpshunt vbp_sink 0 100meg
rvbp vbp vbp_sink 10k
xcvbp vbp vdda cap_cmim w=50u l=50u m=6
xmvbpc vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=10u ng=1 m=1
ivbpc vbpc_sink 0 {iref/2}
rvbpcshunt vbpc_sink 0 100meg
rvbpc vbpc vbpc_sink 10k
xcvbpc vbpc vdda cap_cmim w=50u l=50u m=6
xmvcl vcl vbp vdda vdda sg13_hv_pmos w=2u l=12u ng=1 m=4
xrvcl vcl 0 0 rppd w=0.5u l=577u m=1 b=0
xcvcl vcl 0 cap_cmim w=50u l=50u m=6

* auto-zero at the 3.3 V level through 1 kOhm
vaz az_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
raz az_source az 1k

* pixel held, ramp from 80 lsb below the crossing at one lsb per count
vpix pix_source 0 1.7
rpix pix_source pix 2k
cpix pix 0 2p
vramp ramp_source 0 pwl(0 1.4 1.1u 1.4 1.101u {1.4-80*lsb} 1.2u {1.4-80*lsb} 3.6u {1.4+160*lsb})
rramp ramp_source ramp 300
vref_source vref_source 0 1.65
rref vref_source vref 100
xin_c1 inp pix cap_cmim w=5.72u l=5.72u m=1
xin_c2 inp pix cap_cmim w=5.72u l=5.72u m=1
xin_c3 inp ramp cap_cmim w=5.72u l=5.72u m=1
xin_c4 inp ramp cap_cmim w=5.72u l=5.72u m=1
xin_c5 inn vref cap_cmim w=5.72u l=5.72u m=1
xin_c6 inn vref cap_cmim w=5.72u l=5.72u m=1
xin_c7 inn vref cap_cmim w=5.72u l=5.72u m=1
xin_c8 inn vref cap_cmim w=5.72u l=5.72u m=1
* an even column's shift capacitor, its plate held on vref
xin_c9 inp in_plate cap_cmim w=2u l=2u m=1
xin_sw1 in_plate vdda vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xin_sw2 in_plate 0 vref vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1

xcomparator inp inn az vbp vbpc vcl out vdda 0 vdda2 gnda2 comparator

* load: the level shifter's devices and wire loads, as in its cell
xls_m1 ls_x ls_quiet_gndl ls_quiet_vddl ls_quiet_vddl sg13_hv_pmos w=0.3u l=5u ng=1 m=1
xls_m2 ls_x out ls_quiet_gndl ls_quiet_gndl sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xls_m3 ls_x out ls_feedback ls_quiet_gndl sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
xls_m4 ls_feedback ls_y ls_quiet_gndl ls_quiet_gndl sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xls_m5 ls_y ls_quiet_gndl ls_quiet_vddl ls_quiet_vddl sg13_hv_pmos w=0.3u l=5u ng=1 m=1
xls_m6 ls_y ls_x ls_quiet_gndl ls_quiet_gndl sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xls_m7 ls_y ls_x ls_quiet_vddl ls_quiet_vddl sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xls_m8 ls_z ls_y 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xls_m9 ls_z ls_y vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xls_m10 cmp_l ls_z 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xls_m11 cmp_l ls_z vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xls_m12 0 vddl 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xls_m13 ls_quiet_gndl ls_quiet_vddl ls_quiet_gndl ls_quiet_gndl sg13_lv_nmos w=12u l=12u ng=1 m=1
xls_r1 vddl ls_quiet_vddl 0 rppd w=0.5u l=77u m=1 b=0
xls_r2 0 ls_quiet_gndl 0 rppd w=0.5u l=77u m=1 b=0
cls_wire1 ls_x ls_quiet_gndl 1f m=1
cls_wire2 ls_y ls_quiet_gndl 1f m=1
cload cmp_l 0 5f

.tran 1n 3.6u
.control
run
wrdata stage2.data v(cmp_l) i(vvdda2) i(vgnda2) v(ramp)
.endc
.end
