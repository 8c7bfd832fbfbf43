v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 100 -90 80 -90 {}
L 4 100 -70 80 -70 {}
L 4 100 -50 80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=IN dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=GN dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=GP dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT1 dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IBN dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBN dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=VCAS dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=VDD dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=VSS dir=inout}
T {IN} -75 -97 0 0 0.15 0.15 {}
T {GN} 75 -97 0 1 0.15 0.15 {}
T {GP} 75 -77 0 1 0.15 0.15 {}
T {OUT1} 75 -57 0 1 0.15 0.15 {}
T {IBN} -75 -37 0 0 0.15 0.15 {}
T {VBN} -75 -17 0 0 0.15 0.15 {}
T {VBP} -75 3 0 0 0.15 0.15 {}
T {VCAS} -75 23 0 0 0.15 0.15 {}
T {VDD} -75 63 0 0 0.15 0.15 {}
T {VSS} -75 83 0 0 0.15 0.15 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
