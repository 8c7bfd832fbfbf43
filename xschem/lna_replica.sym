v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
L 4 100 -50 80 -50 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VREP dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VBN dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VCAS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBP dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=VDD dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
T {VREP} 75 -57 0 1 0.15 0.15 {}
T {VBN} -75 -57 0 0 0.15 0.15 {}
T {VCAS} -75 -37 0 0 0.15 0.15 {}
T {VBP} -75 -17 0 0 0.15 0.15 {}
T {VDD} -75 23 0 0 0.15 0.15 {}
T {VSS} -75 43 0 0 0.15 0.15 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
