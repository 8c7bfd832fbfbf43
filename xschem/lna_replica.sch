v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One-eighth replica of the input stack} -400 -240 0 0 0.4 0.4 {}
T {Unit fingers as in M1, M2 and M3, so the ratio is a count of units} -400 -195 0 0 0.2 0.2 {}
T {8 of M3's 64 fingers} 260 -165 0 0 0.2 0.2 {}
T {8 of M2's 64 fingers} 260 -25 0 0 0.2 0.2 {}
T {8 of M1's 64 fingers} 260 115 0 0 0.2 0.2 {}
N -400 -260 420 -260 {lab=VDD}
N -400 260 420 260 {lab=VSS}
N 120 -260 120 -170 {lab=VDD}
N 120 -110 120 -30 {lab=VREP}
N 120 30 120 110 {lab=NXR}
N 120 170 120 260 {lab=VSS}
N 120 -140 240 -140 {lab=VDD}
N 240 -260 240 -140 {lab=VDD}
N 120 0 240 0 {lab=VSS}
N 240 0 240 260 {lab=VSS}
N 120 140 240 140 {lab=VSS}
N 120 -70 420 -70 {lab=VREP}
N -300 -140 80 -140 {lab=VBP}
N -300 0 80 0 {lab=VCAS}
N -300 140 80 140 {lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=M3R L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2R L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=M1R L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 420 -70 0 0 {name=p1 lab=VREP}
C {iopin.sym} -300 140 0 1 {name=p2 lab=VBN}
C {iopin.sym} -300 0 0 1 {name=p3 lab=VCAS}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=VBP}
C {iopin.sym} -400 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 260 0 1 {name=p6 lab=VSS}
C {lab_wire.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=NXR}
