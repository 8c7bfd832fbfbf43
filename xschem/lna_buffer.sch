v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output follower SF2 into 50 ohm} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cb model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=GATE}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OUT1}
T {1.6 pF, 17x SF2 Cgg
0.9 MHz with RG, bottom plate on OUT1} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=RG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 1 {name=l10 lab=VBBUF}
C {lab_pin.sym} 160 30 0 1 {name=l11 lab=GATE}
C {lab_pin.sym} 140 0 0 0 {name=l12 lab=VSUB}
T {100k, sets the
corner with Cb} 120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MSF L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l21 lab=GATE}
C {lab_pin.sym} 340 30 0 1 {name=l22 lab=RFOUT}
C {lab_pin.sym} 340 0 0 1 {name=l23 lab=RFOUT}
T {5 um fingers, gm 42 mS
body tied to source in an
isolated p-well (deep n-well)
against the body effect} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MSINK L=1 W=400 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l30 lab=RFOUT}
C {lab_pin.sym} 620 0 0 0 {name=l31 lab=NSG}
C {lab_pin.sym} 660 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l33 lab=VSS}
T {200 units, 5 mA at tt, 2.5 mA at ss_cold
sets the clip into 50 ohm. L=1 halves
its gm per mA, and so its noise.
Isolated p-well on the buffer's own VSS} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RNS W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 1 {name=l40 lab=VNSINK}
C {lab_pin.sym} 480 30 0 1 {name=l41 lab=NSG}
C {lab_pin.sym} 460 0 0 0 {name=l42 lab=VSUB}
T {20k. VNSINK is the core's, so the
sink's gate hangs on its own 3.4 pF
of Cgs to the buffer's ground, and
the buffer's ground bounce does not
modulate the sink} 440 60 0 0 0.2 0.2 {}
C {iopin.sym} 900 0 0 0 {name=p70 lab=OUT1}
C {iopin.sym} 900 40 0 0 {name=p71 lab=RFOUT}
C {iopin.sym} 900 80 0 0 {name=p72 lab=VBBUF}
C {iopin.sym} 900 120 0 0 {name=p73 lab=VNSINK}
C {iopin.sym} 900 160 0 0 {name=p74 lab=VDD}
C {iopin.sym} 900 200 0 0 {name=p75 lab=VSS}
C {iopin.sym} 900 240 0 0 {name=p76 lab=VSUB}
