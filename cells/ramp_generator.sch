v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=RAMP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VRST}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=RESET}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=HOLD}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TRIM0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=TRIM3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=TRIM4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=TRIM5}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=VBR}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=VBRC}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=VBF}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=VDDA}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=GNDA}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R1 w=0.5u l=413u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 0 830 0 0 {name=l2 sig_type=std_logic lab=source}
T {degeneration shared by all 191 units, 0.25 v} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MP0 l=4u w=1u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 380 800 0 0 {name=l4 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 420 830 0 1 {name=l5 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 420 800 0 1 {name=l6 sig_type=std_logic lab=source}
T {fixed part: 128 units, 80 percent} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MC0 l=1u w=1u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l7 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 780 800 0 0 {name=l8 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 820 830 0 1 {name=l9 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 820 800 0 1 {name=l10 sig_type=std_logic lab=source}
T {cascode of the fixed part} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l11 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l12 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l13 sig_type=std_logic lab=branch0}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l14 sig_type=std_logic lab=source}
T {trim bit 0: 1 units} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l15 sig_type=std_logic lab=branch0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l16 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l17 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l18 sig_type=std_logic lab=source}
T {cascode of bit 0} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l19 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l20 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l21 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l22 sig_type=std_logic lab=GNDA}
T {bit 0 to the integrator} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l23 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l24 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l25 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l26 sig_type=std_logic lab=GNDA}
T {bit 0 to the dump} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1100 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l28 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l29 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {trim complement} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l31 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l32 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l33 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l34 sig_type=std_logic lab=GNDA}
T {trim complement} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1100 0 0 {name=MP2 l=4u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l35 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l36 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l37 sig_type=std_logic lab=branch1}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l38 sig_type=std_logic lab=source}
T {trim bit 1: 2 units} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1100 0 0 {name=MC2 l=1u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l39 sig_type=std_logic lab=branch1}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l40 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l41 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l42 sig_type=std_logic lab=source}
T {cascode of bit 1} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1100 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l43 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l44 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l45 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l46 sig_type=std_logic lab=GNDA}
T {bit 1 to the integrator} 2040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l47 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l48 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l49 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l50 sig_type=std_logic lab=GNDA}
T {bit 1 to the dump} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l52 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l53 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {trim complement} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l55 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l56 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l57 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l58 sig_type=std_logic lab=GNDA}
T {trim complement} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MP3 l=4u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l59 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l60 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l61 sig_type=std_logic lab=branch2}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l62 sig_type=std_logic lab=source}
T {trim bit 2: 4 units} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=MC3 l=1u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l63 sig_type=std_logic lab=branch2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l64 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l65 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l66 sig_type=std_logic lab=source}
T {cascode of bit 2} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1400 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l67 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l68 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l69 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l70 sig_type=std_logic lab=GNDA}
T {bit 2 to the integrator} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l71 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l72 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l73 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l74 sig_type=std_logic lab=GNDA}
T {bit 2 to the dump} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l76 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l77 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l78 sig_type=std_logic lab=VDDA}
T {trim complement} 440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1700 0 0 {name=MIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l79 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l80 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l81 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l82 sig_type=std_logic lab=GNDA}
T {trim complement} 840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1700 0 0 {name=MP4 l=4u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l83 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l84 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l85 sig_type=std_logic lab=branch3}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=l86 sig_type=std_logic lab=source}
T {trim bit 3: 8 units} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1700 0 0 {name=MC4 l=1u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l87 sig_type=std_logic lab=branch3}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l88 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l89 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 1620 1700 0 1 {name=l90 sig_type=std_logic lab=source}
T {cascode of bit 3} 1640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1700 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1670 0 1 {name=l91 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l92 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l93 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 1700 0 1 {name=l94 sig_type=std_logic lab=GNDA}
T {bit 3 to the integrator} 2040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l95 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l96 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l97 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l98 sig_type=std_logic lab=GNDA}
T {bit 3 to the dump} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MIP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l100 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l101 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l102 sig_type=std_logic lab=VDDA}
T {trim complement} 440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=MIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l103 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l104 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l105 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l106 sig_type=std_logic lab=GNDA}
T {trim complement} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MP5 l=4u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l107 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l108 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l109 sig_type=std_logic lab=branch4}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l110 sig_type=std_logic lab=source}
T {trim bit 4: 16 units} 1240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2000 0 0 {name=MC5 l=1u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l111 sig_type=std_logic lab=branch4}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l112 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l113 sig_type=std_logic lab=steer4}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l114 sig_type=std_logic lab=source}
T {cascode of bit 4} 1640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2000 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l115 sig_type=std_logic lab=steer4}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l116 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l117 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l118 sig_type=std_logic lab=GNDA}
T {bit 4 to the integrator} 2040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=MD5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l119 sig_type=std_logic lab=steer4}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l120 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l121 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l122 sig_type=std_logic lab=GNDA}
T {bit 4 to the dump} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2300 0 0 {name=MIP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l123 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l124 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 420 2330 0 1 {name=l125 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 420 2300 0 1 {name=l126 sig_type=std_logic lab=VDDA}
T {trim complement} 440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2300 0 0 {name=MIN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2270 0 1 {name=l127 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l128 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 820 2330 0 1 {name=l129 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 2300 0 1 {name=l130 sig_type=std_logic lab=GNDA}
T {trim complement} 840 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2300 0 0 {name=MP6 l=4u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l131 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l132 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1220 2330 0 1 {name=l133 sig_type=std_logic lab=branch5}
C {devices/lab_pin.sym} 1220 2300 0 1 {name=l134 sig_type=std_logic lab=source}
T {trim bit 5: 32 units} 1240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2300 0 0 {name=MC6 l=1u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l135 sig_type=std_logic lab=branch5}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l136 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 1620 2330 0 1 {name=l137 sig_type=std_logic lab=steer5}
C {devices/lab_pin.sym} 1620 2300 0 1 {name=l138 sig_type=std_logic lab=source}
T {cascode of bit 5} 1640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2300 0 0 {name=MS6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l139 sig_type=std_logic lab=steer5}
C {devices/lab_pin.sym} 1980 2300 0 0 {name=l140 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 2020 2330 0 1 {name=l141 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 2300 0 1 {name=l142 sig_type=std_logic lab=GNDA}
T {bit 5 to the integrator} 2040 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MD6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l143 sig_type=std_logic lab=steer5}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l144 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l145 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l146 sig_type=std_logic lab=GNDA}
T {bit 5 to the dump} 40 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=MIP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l147 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l148 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l149 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l150 sig_type=std_logic lab=VDDA}
T {trim complement} 440 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MIN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l151 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l152 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l153 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l154 sig_type=std_logic lab=GNDA}
T {trim complement} 840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2600 0 0 {name=MNP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l155 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l156 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l157 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l158 sig_type=std_logic lab=VDDA}
T {run = nor of reset and hold} 1240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2600 0 0 {name=MNP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l159 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l160 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l161 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l162 sig_type=std_logic lab=VDDA}
T {run = nor of reset and hold} 1640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2600 0 0 {name=MNN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l163 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l164 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l165 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l166 sig_type=std_logic lab=GNDA}
T {run = nor of reset and hold} 2040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=MNN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l167 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l168 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l169 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l170 sig_type=std_logic lab=GNDA}
T {run = nor of reset and hold} 40 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2900 0 0 {name=MSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 0 1 {name=l171 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l172 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 420 2930 0 1 {name=l173 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 420 2900 0 1 {name=l174 sig_type=std_logic lab=VDDA}
T {stop = not run} 440 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2900 0 0 {name=MSN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2870 0 1 {name=l175 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l176 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 820 2930 0 1 {name=l177 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 2900 0 1 {name=l178 sig_type=std_logic lab=GNDA}
T {stop = not run} 840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2900 0 0 {name=MRP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=l179 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l180 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=l181 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1220 2900 0 1 {name=l182 sig_type=std_logic lab=VDDA}
T {reset complement for the dummy} 1240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2900 0 0 {name=MRN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2870 0 1 {name=l183 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1580 2900 0 0 {name=l184 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1620 2930 0 1 {name=l185 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 1620 2900 0 1 {name=l186 sig_type=std_logic lab=GNDA}
T {reset complement for the dummy} 1640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2900 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2870 0 1 {name=l187 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1980 2900 0 0 {name=l188 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2020 2930 0 1 {name=l189 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 2020 2900 0 1 {name=l190 sig_type=std_logic lab=GNDA}
T {source to the integrator while running} 2040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l191 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l192 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l193 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l194 sig_type=std_logic lab=GNDA}
T {dump to vrst keeps sum near the integrator level} 40 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3200 0 0 {name=MR1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l195 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l196 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l197 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l198 sig_type=std_logic lab=GNDA}
T {reset switch, about 300 ohm} 440 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3200 0 0 {name=MR2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l199 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l200 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l201 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 820 3200 0 1 {name=l202 sig_type=std_logic lab=GNDA}
T {half-size dummy takes the released channel charge} 840 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3200 0 0 {name=C1 model=cap_cmim w=39.92u l=39.92u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3170 0 0 {name=l203 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 1200 3230 0 0 {name=l204 sig_type=std_logic lab=GNDA}
T {integrator 9.6 pF, 10 pF with the follower gate and switches} 1240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3200 0 0 {name=MF l=0.45u w=20u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3170 0 1 {name=l205 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l206 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 1620 3230 0 1 {name=l207 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 1620 3200 0 1 {name=l208 sig_type=std_logic lab=RAMP}
T {follower: wide for gm near weak inversion, well on source} 1640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3200 0 0 {name=MB l=4u w=10u ng=1 m=250 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l209 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l210 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 2020 3230 0 1 {name=l211 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2020 3200 0 1 {name=l212 sig_type=std_logic lab=VDDA}
T {follower source: 250 bias units, 500 uA} 2040 3140 0 0 0.2 0.2 {}
