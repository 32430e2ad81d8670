v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PIX dir=in}
L 7 -100 0 -80 0 {}
T {PIX} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RAMP dir=in}
L 7 -100 20 -80 20 {}
T {RAMP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=in}
L 7 -100 40 -80 40 {}
T {VREF} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=INP dir=inout}
L 7 80 0 100 0 {}
T {INP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=INN dir=inout}
L 7 80 20 100 20 {}
T {INN} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDDA dir=inout}
L 7 -100 60 -80 60 {}
T {VDDA} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PLATE_SUPPLY_N dir=in}
L 7 -100 80 -80 80 {}
T {PLATE_SUPPLY_N} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=PLATE_REFERENCE_N dir=in}
L 7 -100 100 -80 100 {}
T {PLATE_REFERENCE_N} -75 94 0 0 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
