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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=INVERTED}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=GNDL}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=GNDL}
T {thick gate reads the 1.5 V output, small load on OUT} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDDL}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=INVERTED}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDDL}
T {off while IN sits above VDDL} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=INVERTED}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=GNDL}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=GNDL}
T {thin gate output inverter} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 lab=VDDL}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=INVERTED}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDDL}
T {drives the capture register} 630 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M5 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=VDDL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=OUT}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=INVERTED}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=VDDL}
T {weak keeper: lets go as OUT rises, so the edge regenerates} 30 -160 0 0 0.2 0.2 {}
