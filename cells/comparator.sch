v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=AZ}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VBPC}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VCL}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=GNDA}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=VDDA2}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=GNDA2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=12u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
T {tail 3 uA: six 0.5 uA units, l 12u for low gm} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=D1}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDDA}
T {w 16u: weak inversion for gm; well on VDDA, so INN does not follow TAIL} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M3 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=D2}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDDA}
T {matches M2} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=M4 l=8u w=0.4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 lab=D1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=D1}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 lab=GNDA}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=GNDA}
T {three 0.4u x 8u units at 1.5 uA: strong inversion, low gm} 630 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M5 l=8u w=0.4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=D2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=D2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=GNDA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=GNDA}
T {matches M4} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l21 lab=D1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=AZ}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l23 lab=INP}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l24 lab=GNDA}
T {auto-zero switch, small for low injection} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l25 lab=D2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=AZ}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l27 lab=INN}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l28 lab=GNDA}
T {matches M6} 430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M8 l=8u w=0.4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=D1}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l31 lab=GNDA2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l32 lab=GNDA}
T {as many units as the diode: 1.5 uA at balance} 630 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M9 l=12u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=VDDA2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=CASCODE}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=VDDA2}
T {load 1.5 uA: three tail units} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l37 lab=CASCODE}
C {devices/lab_pin.sym} 180 0 0 0 {name=l38 lab=VBPC}
C {devices/lab_pin.sym} 220 30 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l40 lab=VDDA2}
T {cascode keeps OUT swing off the load} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=VCL}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=GNDA2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=OUT}
T {clamp takes I_L minus i1, small gate on OUT} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l46 lab=AZ}
C {devices/lab_pin.sym} 620 30 0 1 {name=l47 lab=GNDA2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l48 lab=GNDA}
T {holds OUT low in auto-zero, so it starts settled} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M13 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l49 lab=GNDA2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 20 230 0 1 {name=l55 lab=GNDA2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l56 lab=GNDA2}
T {band limit of 65 to 90 fF over the output's rise: gate on OUT over a well on GNDA2, so it tracks the shifter's threshold over process and not the MIM corner; returns to GNDA2, so the load current still reaches ground} 30 240 0 0 0.2 0.2 {}
