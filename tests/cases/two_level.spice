* a two-level netlist for the neighbour copy
.subckt leaf A B VDD VSS
XM1 B A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=2
XM2 B A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC1 B VSS cap_cmim w=5.72u l=5.72u m=1
XR1 A B VSS rppd w=0.5u l=10u m=1 b=0
Cwire B VSS 2f m=1
.ends leaf
.subckt top IN OUT VDD VSS
xleaf IN mid VDD VSS leaf
rseries mid OUT 1k
vprobe OUT sense 0
.ends top
