v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
T {VDD} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
T {VSS} -75 4 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VDDB dir=inout}
T {VDDB} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSSB dir=inout}
T {VSSB} 75 4 0 1 0.15 0.15 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
