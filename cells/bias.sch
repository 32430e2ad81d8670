v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VBPC}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VCL}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VBR}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VBRC}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VBF}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=GNDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN0 l=8u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -20 800 0 0 {name=l2 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 830 0 1 {name=l3 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 800 0 1 {name=l4 sig_type=std_logic lab=GNDA}
T {reference diode: 2 units at 2 uA} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MNC0 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 800 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 830 0 1 {name=l7 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 420 800 0 1 {name=l8 sig_type=std_logic lab=GNDA}
T {stacked diode biases the sink cascodes} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MN1 l=8u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l9 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l10 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 820 830 0 1 {name=l11 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 800 0 1 {name=l12 sig_type=std_logic lab=GNDA}
T {sink for vbp master, 2 uA} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MNC1 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l15 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l16 sig_type=std_logic lab=GNDA}
T {cascode: sink drain equals the reference} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l17 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l18 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l19 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l20 sig_type=std_logic lab=GNDA}
T {sink for vbpc diode, 1 uA} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MNC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l21 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l23 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l24 sig_type=std_logic lab=GNDA}
T {sink cascode} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l25 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l26 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l27 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l28 sig_type=std_logic lab=GNDA}
T {sink for ramp master, 1 uA} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MNC3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l29 sig_type=std_logic lab=master_cascode}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l31 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l32 sig_type=std_logic lab=GNDA}
T {sink cascode} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=MN4 l=8u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l33 sig_type=std_logic lab=sink4}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l34 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l35 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l36 sig_type=std_logic lab=GNDA}
T {sink for follower master, 20 uA} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=MNC4 l=2u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l37 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l39 sig_type=std_logic lab=sink4}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l40 sig_type=std_logic lab=GNDA}
T {sink cascode} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1100 0 0 {name=MP1 l=12u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l43 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {vbp master: two column tails of 2u/12u x2} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1100 0 0 {name=MP2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l47 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {l 10u: vsg above the load by its headroom} 2040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MP3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l50 sig_type=std_logic lab=vbv}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l51 sig_type=std_logic lab=vref_string}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {vref string current, 2 uA from vbv: the columns kick vbp} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=R1 w=0.5u l=577u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l53 sig_type=std_logic lab=vref_string}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l54 sig_type=std_logic lab=vref_middle}
T {string upper half, 300 k} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=R2 w=0.5u l=577u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l55 sig_type=std_logic lab=vref_middle}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l56 sig_type=std_logic lab=GNDA}
T {string lower half, 300 k} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=R3 w=0.5u l=481u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l58 sig_type=std_logic lab=rsource}
T {degeneration as the ramp source scaled to 164 units} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=MP4 l=4u w=1u ng=1 m=164 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l59 sig_type=std_logic lab=rsource}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l60 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l61 sig_type=std_logic lab=rcascode}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l62 sig_type=std_logic lab=rsource}
T {ramp master: 164 ramp units at 1.0 uA} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=MP5 l=1u w=1u ng=1 m=164 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l63 sig_type=std_logic lab=rcascode}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l64 sig_type=std_logic lab=master_cascode}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l65 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l66 sig_type=std_logic lab=rsource}
T {master cascode as in the ramp source} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R4 w=0.5u l=481u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l67 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l68 sig_type=std_logic lab=master_cascode}
T {0.25 v drop sets the source drain margin} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MP6 l=4u w=10u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l70 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l71 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {follower master: 1/25 of its source at 20 uA, so that vbf recovers from the ramp reset kick within 0.3 us} 440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1700 0 0 {name=C1 model=cap_cmim w=50u l=50u m=6 spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l73 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l74 sig_type=std_logic lab=VDDA}
T {vbp decoupling 22 pF to vdda} 840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=C2 model=cap_cmim w=50u l=50u m=6 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l75 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1200 1730 0 0 {name=l76 sig_type=std_logic lab=VDDA}
T {vbpc decoupling 22 pF to vdda} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1700 0 0 {name=C3 model=cap_cmim w=50u l=50u m=6 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1670 0 0 {name=l77 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 1600 1730 0 0 {name=l78 sig_type=std_logic lab=GNDA}
T {vcl decoupling 22 pF} 1640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1700 0 0 {name=C4 model=cap_cmim w=50u l=50u m=24 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1670 0 0 {name=l79 sig_type=std_logic lab=vref_string}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l80 sig_type=std_logic lab=GNDA}
T {string decoupling 90 pF: filters the string and its source below 3 kHz, where CDS cancels} 2040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C5 model=cap_cmim w=50u l=50u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l81 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l82 sig_type=std_logic lab=VDDA}
T {vbr decoupling 11 pF to vdda} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2000 0 0 {name=C6 model=cap_cmim w=50u l=50u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l83 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {vbrc decoupling 11 pF to vdda} 440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2000 0 0 {name=C7 model=cap_cmim w=50u l=50u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l85 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l86 sig_type=std_logic lab=VDDA}
T {vbf decoupling 11 pF to vdda} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2300 0 0 {name=MRF l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l90 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l91 sig_type=std_logic lab=vref_string}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l92 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l93 sig_type=std_logic lab=VREF}
T {vref follower, well on its source: about 300 Ohm at 150 uA against the kick of 255 neighbours} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2300 0 0 {name=MRB l=4u w=10u ng=1 m=75 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l95 sig_type=std_logic lab=vbv}
C {devices/lab_pin.sym} 420 2330 0 1 {name=l96 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 420 2300 0 1 {name=l97 sig_type=std_logic lab=VDDA}
T {follower source: 75 units of its own master, 150 uA} 440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2300 0 0 {name=C8 model=cap_cmim w=50u l=50u m=9 spiceprefix=X}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l98 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l99 sig_type=std_logic lab=GNDA}
T {vref decoupling 33 pF: auto-zero kick settles in about 10 ns} 840 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MN5 l=8u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l100 sig_type=std_logic lab=sink5}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l101 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l102 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l103 sig_type=std_logic lab=GNDA}
T {sink for vref follower master, 2 uA} 40 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=MNC5 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l104 sig_type=std_logic lab=vbv}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l105 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l106 sig_type=std_logic lab=sink5}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l107 sig_type=std_logic lab=GNDA}
T {sink cascode} 440 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2600 0 0 {name=MP7 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l109 sig_type=std_logic lab=vbv}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l110 sig_type=std_logic lab=vbv}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l111 sig_type=std_logic lab=VDDA}
T {vref follower master apart from vbf, which the ramp's follower kicks} 840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=C9 model=cap_cmim w=50u l=50u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l112 sig_type=std_logic lab=vbv}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l113 sig_type=std_logic lab=VDDA}
T {vbv decoupling 11 pF to vdda} 1240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MP8 l=12u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l115 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l116 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l117 sig_type=std_logic lab=VDDA}
T {vcl current from vbp, 2 uA, apart from the vref string: the clamps of 256 columns kick vcl} 40 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2900 0 0 {name=R5 w=0.5u l=577u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2870 0 0 {name=l118 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 400 2930 0 0 {name=l119 sig_type=std_logic lab=GNDA}
T {vcl resistor, 300 k} 440 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2900 0 0 {name=C10 model=cap_cmim w=50u l=50u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l120 sig_type=std_logic lab=master_cascode}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l121 sig_type=std_logic lab=VDDA}
T {master cascode gate decoupling 11 pF to vdda, as vbrc had} 840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2900 0 0 {name=MN6 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=l122 sig_type=std_logic lab=sink6}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l123 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=l124 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 1220 2900 0 1 {name=l125 sig_type=std_logic lab=GNDA}
T {sink for the cascode replica, 1 uA as the master} 1240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2900 0 0 {name=MNC6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2870 0 1 {name=l126 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 1580 2900 0 0 {name=l127 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1620 2930 0 1 {name=l128 sig_type=std_logic lab=sink6}
C {devices/lab_pin.sym} 1620 2900 0 1 {name=l129 sig_type=std_logic lab=GNDA}
T {sink cascode} 1640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2900 0 0 {name=R6 w=0.5u l=481u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 2870 0 0 {name=l130 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2000 2930 0 0 {name=l131 sig_type=std_logic lab=replica_source}
T {replica degeneration as the master's} 2040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MP9 l=4u w=1u ng=1 m=164 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l132 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l133 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l134 sig_type=std_logic lab=replica_cascode}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l135 sig_type=std_logic lab=replica_source}
T {replica of the ramp master: drives vbrc alone, so that the kick of the ramp reset on the cascode gates never reaches vbr} 40 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3200 0 0 {name=MP10 l=1u w=1u ng=1 m=164 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l136 sig_type=std_logic lab=replica_cascode}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l137 sig_type=std_logic lab=VBRC}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l138 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l139 sig_type=std_logic lab=replica_source}
T {replica cascode} 440 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3200 0 0 {name=R7 w=0.5u l=481u model=rppd body=GNDA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3170 0 0 {name=l140 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 800 3230 0 0 {name=l141 sig_type=std_logic lab=VBRC}
T {0.25 v drop as in the master} 840 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3200 0 0 {name=C11 model=cap_cmim w=50u l=50u m=3 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3170 0 0 {name=l142 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 1200 3230 0 0 {name=l143 sig_type=std_logic lab=VDDA}
T {replica gate decoupling 11 pF to vdda, as vbr} 1240 3140 0 0 0.2 0.2 {}
