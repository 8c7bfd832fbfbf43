v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -70 70 -70 70 110 -70 110 -70 -70 {}
L 4 -90 -40 -70 -40 {}
L 4 70 -40 90 -40 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 70 0 90 0 {}
L 4 70 40 90 40 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=OUT1 dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=GN dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=VBSF dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=VNSINK dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=VDD dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=VSS dir=inout}
B 5 -92.5 77.5 -87.5 82.5 {name=LOWGAIN dir=inout}
T {OUT1} -65 -46 0 0 0.2 0.2 {}
T {GN} 65 -46 0 1 0.2 0.2 {}
T {VBSF} -65 -6 0 0 0.2 0.2 {}
T {VNSINK} -65 34 0 0 0.2 0.2 {}
T {VDD} 65 -6 0 1 0.2 0.2 {}
T {VSS} 65 34 0 1 0.2 0.2 {}
T {LOWGAIN} -65 74 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 120 0 0 0.2 0.2 {hcenter=true}
