v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output follower SF2} -440 -240 0 0 0.4 0.4 {}
T {into 50 ohm, on the buffer's own rails} -440 -195 0 0 0.2 0.2 {}
T {1.6 pF, 17x SF2 Cgg
0.9 MHz with RG
bottom plate on OUT1} -300 20 0 0 0.2 0.2 {}
T {100 k, sets the corner with Cb} -45 -135 0 0 0.2 0.2 {}
T {5 um fingers, gm 42 mS
body tied to source in an
isolated p-well (deep n-well)
against the body effect} 360 -130 0 0 0.2 0.2 {}
T {200 units, 5 mA at tt, 2.5 mA at ss_cold
sets the clip into 50 ohm
L=1 halves its gm per mA, and so its noise
isolated p-well on the buffer's own VSS} 360 90 0 0 0.2 0.2 {}
T {RNS 20 k. VNSINK is the core's, so the
sink's gate hangs on its own 3.4 pF
of Cgs to the buffer's ground, and
the buffer's ground bounce does not
modulate the sink.} 360 175 0 0 0.2 0.2 {}
N -440 -260 340 -260 {lab=VDD}
N -440 0 -200 0 {lab=OUT1}
N -200 -100 -200 -80 {lab=GATE}
N -200 -20 -200 0 {lab=OUT1}
N -200 -100 180 -100 {lab=GATE}
N -60 -100 -60 -80 {lab=GATE}
N -60 -20 -60 40 {lab=VBBUF}
N -60 40 -20 40 {lab=VBBUF}
N -80 -50 -80 360 {lab=VSUB}
N 220 -260 220 -130 {lab=VDD}
N 220 -70 220 90 {lab=RFOUT}
N 220 -100 340 -100 {lab=RFOUT}
N 340 -100 340 0 {lab=RFOUT}
N 220 0 700 0 {lab=RFOUT}
N 220 150 220 320 {lab=VSS}
N 220 120 340 120 {lab=VSS}
N 340 120 340 320 {lab=VSS}
N 80 120 180 120 {lab=NSG}
N 80 120 80 160 {lab=NSG}
N 80 220 80 250 {lab=VNSINK}
N 80 250 120 250 {lab=VNSINK}
N 60 190 60 360 {lab=VSUB}
N 220 320 700 320 {lab=VSS}
N -440 360 60 360 {lab=VSUB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -50 0 0 {name=Cb model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -60 -50 2 1 {name=RG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MSF L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MSINK L=1 W=400 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 80 190 2 1 {name=RNS W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {iopin.sym} -440 0 0 1 {name=p1 lab=OUT1}
C {iopin.sym} 700 0 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -20 40 0 0 {name=p3 lab=VBBUF}
C {iopin.sym} 120 250 0 0 {name=p4 lab=VNSINK}
C {iopin.sym} -440 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} 700 320 0 0 {name=p6 lab=VSS}
C {iopin.sym} -440 360 0 1 {name=p7 lab=VSUB}
C {lab_wire.sym} 140 -100 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {lab_wire.sym} 140 120 0 0 {name=l2 sig_type=std_logic lab=NSG}
