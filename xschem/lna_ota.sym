v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREP dir=inout}
T {VREP} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=inout}
T {VBP} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VTAIL dir=inout}
T {VTAIL} -75 14 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
T {VDD} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
T {VSS} 75 -6 0 1 0.15 0.15 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
