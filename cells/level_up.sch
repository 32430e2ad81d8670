v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=GNDL}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=GNDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -20 800 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 20 800 0 1 {name=l4 sig_type=std_logic lab=VDDL}
T {input inverter on vddl} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 380 800 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 830 0 1 {name=l7 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 420 800 0 1 {name=l8 sig_type=std_logic lab=GNDL}
T {input inverter on vddl} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l9 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 780 800 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l11 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 800 0 1 {name=l12 sig_type=std_logic lab=GNDA}
T {w 8u: overpowers the latch at 1.08 v gate drive} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MN3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l13 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l15 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l16 sig_type=std_logic lab=GNDA}
T {w 8u: overpowers the latch at 1.08 v gate drive} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l18 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l19 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {l 2u: weak latch pmos} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MP3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l22 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l23 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {l 2u: weak latch pmos} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l26 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l27 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {buffer first stage} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l29 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l30 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l31 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l32 sig_type=std_logic lab=GNDA}
T {buffer first stage} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1100 0 0 {name=MP5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l34 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {drives 3 pf in a few ns} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=MN5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l38 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l39 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l40 sig_type=std_logic lab=GNDA}
T {drives 3 pf in a few ns} 1240 1040 0 0 0.2 0.2 {}
