v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-transistor OTA} -400 -285 0 0 0.4 0.4 {}
T {of the replica loop} -400 -240 0 0 0.2 0.2 {}
T {mirror load
long for matching} 40 -265 0 0 0.2 0.2 {}
T {non-inverting input
moderate inversion
VREP on the diode side,
so VBP follows VREP} -240 10 0 0 0.2 0.2 {}
T {inverting input, sized
for 3 sigma offset} 280 5 0 0 0.2 0.2 {}
T {tail 27.5 uA
2x the VTAIL diode} 240 170 0 0 0.2 0.2 {}
T {dominant pole on VBP, 5.0 pF} 460 -265 0 0 0.2 0.2 {}
T {VDD/2 divider
9 uA, 100 k each} 560 100 0 0 0.2 0.2 {}
N -400 -300 900 -300 {lab=VDD}
N -400 300 900 300 {lab=VSS}
N -20 -300 -20 -210 {lab=VDD}
N 220 -300 220 -210 {lab=VDD}
N -120 -180 -20 -180 {lab=VDD}
N -120 -240 -120 -180 {lab=VDD}
N -120 -240 -20 -240 {lab=VDD}
N 220 -180 340 -180 {lab=VDD}
N 340 -300 340 -180 {lab=VDD}
N -20 -150 -20 -50 {lab=NA}
N 20 -180 180 -180 {lab=NA}
N -20 -110 60 -110 {lab=NA}
N 60 -180 60 -110 {lab=NA}
N 220 -150 220 -50 {lab=VBP}
N 220 -100 560 -100 {lab=VBP}
N 440 -300 440 -230 {lab=VDD}
N 440 -170 440 -100 {lab=VBP}
N -240 -20 -60 -20 {lab=VREP}
N -20 -20 80 -20 {lab=VSS}
N 120 -20 220 -20 {lab=VSS}
N 120 -20 120 20 {lab=VSS}
N 80 20 120 20 {lab=VSS}
N 80 -20 80 300 {lab=VSS}
N -20 10 -20 60 {lab=NT}
N 220 10 220 60 {lab=NT}
N -20 60 220 60 {lab=NT}
N 180 60 180 120 {lab=NT}
N 80 150 180 150 {lab=VSS}
N 180 180 180 300 {lab=VSS}
N 220 150 400 150 {lab=VTAIL}
N 260 -20 820 -20 {lab=VREF}
N 820 -300 820 -110 {lab=VDD}
N 820 -50 820 30 {lab=VREF}
N 820 90 820 300 {lab=VSS}
N 840 -80 880 -80 {lab=VSS}
N 880 -80 880 300 {lab=VSS}
N 840 60 880 60 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 -20 0 0 {name=MIP L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 1 {name=MIN L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 1 {name=MLA L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=MLB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 1 {name=MTL L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 820 -80 0 1 {name=RD1 W=0.35 L=101.78 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 60 0 1 {name=RD2 W=0.35 L=101.78 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -200 2 1 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {iopin.sym} -240 -20 0 1 {name=p1 lab=VREP}
C {iopin.sym} 560 -100 0 0 {name=p2 lab=VBP}
C {iopin.sym} 400 150 0 0 {name=p3 lab=VTAIL}
C {iopin.sym} -400 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=NA}
C {lab_wire.sym} 180 90 0 0 {name=l2 sig_type=std_logic lab=NT}
C {lab_wire.sym} 820 10 0 0 {name=l3 sig_type=std_logic lab=VREF}
