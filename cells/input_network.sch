v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=PIX}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=RAMP}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=INP}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDDA}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=PLATE_SUPPLY_N}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=PLATE_REFERENCE_N}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=PIX}
T {pixel 1 of 2: 50 fF unit, top plate on INP} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l4 lab=PIX}
T {pixel 2 of 2} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=C3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l6 lab=RAMP}
T {ramp 1 of 2} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l8 lab=RAMP}
T {ramp 2 of 2} 630 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l10 lab=VREF}
T {reference 1 of 4} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l12 lab=VREF}
T {reference 2 of 4} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l13 lab=INN}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l14 lab=VREF}
T {reference 3 of 4} 430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l16 lab=VREF}
T {reference 4 of 4} 630 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C9 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l18 lab=plate}
T {shift: the kit's smallest mim, about 6.3 fF; top plate on INP} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=SW1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l20 lab=PLATE_SUPPLY_N}
C {devices/lab_pin.sym} 220 30 0 1 {name=l21 lab=plate}
C {devices/lab_pin.sym} 220 0 0 1 {name=l22 lab=VDDA}
T {plate to VDDA; 0.5u x 0.45u: settles the plate within a ns, and little charge reaches it as SW1 opens} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=SW2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 lab=PLATE_REFERENCE_N}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 lab=plate}
C {devices/lab_pin.sym} 620 0 0 1 {name=l26 lab=VDDA}
T {plate to VREF; 0.5u x 0.45u: settles the plate within a ns on 2.1 V of gate drive} 640 40 0 0 0.2 0.2 {}
