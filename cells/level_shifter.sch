v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=GNDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=QUIET_VDDL}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=QUIET_GNDL}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=QUIET_VDDL}
T {about 300 nA while IN is high} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=M2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=QUIET_GNDL}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=QUIET_GNDL}
T {thick gate sets the threshold against M1} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=FEEDBACK}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=QUIET_GNDL}
T {added pull-down once Y rises: X commits} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 lab=FEEDBACK}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=Y}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 lab=QUIET_GNDL}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=QUIET_GNDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M5 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=QUIET_VDDL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=QUIET_GNDL}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=QUIET_VDDL}
T {matches M1 while IN is low, so the supply carries the same current in both states} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l23 lab=QUIET_GNDL}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l24 lab=QUIET_GNDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l25 lab=QUIET_VDDL}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l27 lab=Y}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l28 lab=QUIET_VDDL}
T {thick gate: off until X has fallen well below QUIET_VDDL, then pulls Y up at once} 430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l29 lab=Z}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l31 lab=GNDL}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l32 lab=GNDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=VDDL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=Z}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l38 lab=Z}
C {devices/lab_pin.sym} 220 30 0 1 {name=l39 lab=GNDL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l40 lab=GNDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 lab=VDDL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=Z}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=VDDL}
T {drives the capture register} 430 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=Cwire1 value=1f m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l46 lab=QUIET_GNDL}
T {wire load X} 30 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 200 0 0 {name=Cwire2 value=1f m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l47 lab=Y}
C {devices/lab_pin.sym} 200 230 0 0 {name=l48 lab=QUIET_GNDL}
T {wire load Y} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l49 lab=GNDL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l50 lab=VDDL}
C {devices/lab_pin.sym} 420 230 0 1 {name=l51 lab=GNDL}
C {devices/lab_pin.sym} 420 200 0 1 {name=l52 lab=GNDL}
T {decoupling of about 200 fF: the output stages' charge is drawn here, not along VDDL and GNDL} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5u l=77u model=rppd body=GNDL spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l53 lab=VDDL}
C {devices/lab_pin.sym} 0 430 0 0 {name=l54 lab=QUIET_VDDL}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=0.5u l=77u model=rppd body=GNDL spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l55 lab=GNDL}
C {devices/lab_pin.sym} 200 430 0 0 {name=l56 lab=QUIET_GNDL}
T {39 k each: the threshold stages draw a steady 300 nA, 12 mV a side} 30 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M13 l=12u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l57 lab=QUIET_GNDL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 lab=QUIET_VDDL}
C {devices/lab_pin.sym} 420 430 0 1 {name=l59 lab=QUIET_GNDL}
C {devices/lab_pin.sym} 420 400 0 1 {name=l60 lab=QUIET_GNDL}
T {about 1.8 pF: with R1 and R2 a filter of about 140 ns, so the capture loads' charge on the logic rails does not reach the threshold} 430 440 0 0 0.2 0.2 {}
