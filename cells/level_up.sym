v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 100 120 100 {}
L 4 -120 -20 -120 100 {}
L 4 120 -20 120 100 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} 120 -40 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IN dir=in}
L 4 -140 0 -120 0 {}
T {IN} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
L 4 120 0 140 0 {}
T {OUT} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDDL dir=inout}
L 4 120 20 140 20 {}
T {VDDL} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=GNDL dir=inout}
L 4 120 40 140 40 {}
T {GNDL} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VDDA dir=inout}
L 4 120 60 140 60 {}
T {VDDA} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=GNDA dir=inout}
L 4 120 80 140 80 {}
T {GNDA} 115 74 0 1 0.2 0.2 {}
