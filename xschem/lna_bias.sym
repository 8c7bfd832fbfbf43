v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=TRIM2 dir=inout}
T {TRIM2} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=TRIM1 dir=inout}
T {TRIM1} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM0 dir=inout}
T {TRIM0} -75 -36 0 0 0.15 0.15 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=IBN dir=inout}
T {IBN} 75 -76 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VCAS dir=inout}
T {VCAS} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VBSF dir=inout}
T {VBSF} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VBBUF dir=inout}
T {VBBUF} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VNSINK dir=inout}
T {VNSINK} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VTAIL dir=inout}
T {VTAIL} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VDD dir=inout}
T {VDD} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
T {VSS} 75 64 0 1 0.15 0.15 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
