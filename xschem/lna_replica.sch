v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one-eighth replica of the input stack} -300 -420 0 0 0.5 0.5 {}
T {same unit fingers as M1, M2, M3, so the ratio is a count of units} -300 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3R L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 of M3's 64 fingers} 60 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=p1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=p2 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=p3 lab=VREP}
C {lab_pin.sym} -20 -200 0 0 {name=p4 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2R L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 of M2's 64 fingers} 60 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=VREP}
C {lab_pin.sym} 20 0 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=NXR}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1R L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 of M1's 64 fingers} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=p9 lab=NXR}
C {lab_pin.sym} 20 200 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=p12 lab=VBN}
C {iopin.sym} -300 -300 0 1 {name=p50 lab=VREP}
C {iopin.sym} -300 -270 0 1 {name=p51 lab=VBN}
C {iopin.sym} -300 -240 0 1 {name=p52 lab=VCAS}
C {iopin.sym} -300 -210 0 1 {name=p53 lab=VBP}
C {iopin.sym} -300 -180 0 1 {name=p54 lab=VDD}
C {iopin.sym} -300 -150 0 1 {name=p55 lab=VSS}
