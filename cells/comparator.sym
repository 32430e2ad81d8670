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
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 7 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 7 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=AZ dir=in}
L 7 -100 40 -80 40 {}
T {AZ} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
L 7 -100 60 -80 60 {}
T {VBP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBPC dir=in}
L 7 -100 80 -80 80 {}
T {VBPC} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VCL dir=in}
L 7 -100 100 -80 100 {}
T {VCL} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDDA dir=inout}
L 7 80 20 100 20 {}
T {VDDA} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=GNDA dir=inout}
L 7 80 40 100 40 {}
T {GNDA} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VDDA2 dir=inout}
L 7 80 60 100 60 {}
T {VDDA2} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=GNDA2 dir=inout}
L 7 80 80 100 80 {}
T {GNDA2} 75 74 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
