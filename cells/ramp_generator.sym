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
L 4 -120 240 120 240 {}
L 4 -120 -20 -120 240 {}
L 4 120 -20 120 240 {}
T {@symname} -60 245 0 0 0.3 0.3 {}
T {@name} 120 -40 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=RAMP dir=out}
L 4 120 0 140 0 {}
T {RAMP} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VRST dir=in}
L 4 -140 0 -120 0 {}
T {VRST} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=RESET dir=in}
L 4 -140 20 -120 20 {}
T {RESET} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=HOLD dir=in}
L 4 -140 40 -120 40 {}
T {HOLD} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM0 dir=in}
L 4 -140 60 -120 60 {}
T {TRIM0} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM1 dir=in}
L 4 -140 80 -120 80 {}
T {TRIM1} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=TRIM2 dir=in}
L 4 -140 100 -120 100 {}
T {TRIM2} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=TRIM3 dir=in}
L 4 -140 120 -120 120 {}
T {TRIM3} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=TRIM4 dir=in}
L 4 -140 140 -120 140 {}
T {TRIM4} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=TRIM5 dir=in}
L 4 -140 160 -120 160 {}
T {TRIM5} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=VBR dir=in}
L 4 -140 180 -120 180 {}
T {VBR} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=VBRC dir=in}
L 4 -140 200 -120 200 {}
T {VBRC} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=VBF dir=in}
L 4 -140 220 -120 220 {}
T {VBF} -115 214 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDDA dir=inout}
L 4 120 20 140 20 {}
T {VDDA} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=GNDA dir=inout}
L 4 120 40 140 40 {}
T {GNDA} 115 34 0 1 0.2 0.2 {}
