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
L 4 -120 180 120 180 {}
L 4 -120 -20 -120 180 {}
L 4 120 -20 120 180 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} 120 -40 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IREF dir=in}
L 4 -140 0 -120 0 {}
T {IREF} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VBP dir=out}
L 4 120 0 140 0 {}
T {VBP} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VBPC dir=out}
L 4 120 20 140 20 {}
T {VBPC} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VCL dir=out}
L 4 120 40 140 40 {}
T {VCL} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VREF dir=out}
L 4 120 60 140 60 {}
T {VREF} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=VBR dir=out}
L 4 120 80 140 80 {}
T {VBR} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=VBRC dir=out}
L 4 120 100 140 100 {}
T {VBRC} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=VBF dir=out}
L 4 120 120 140 120 {}
T {VBF} 115 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=VDDA dir=inout}
L 4 120 140 140 140 {}
T {VDDA} 115 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=GNDA dir=inout}
L 4 120 160 140 160 {}
T {GNDA} 115 154 0 1 0.2 0.2 {}
