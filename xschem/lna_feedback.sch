v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback follower SF1, RF with CF into GN} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cs1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 0 0 0 {name=Cs2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 -30 0 1 {name=l3 lab=GATE}
C {lab_pin.sym} -120 30 0 1 {name=l4 lab=OUT1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=GATE}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OUT1}
T {Cs, 2 x 1 pF units, 46x SF1 Cgg
0.26 MHz with RG, bottom plates on OUT1} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=RG W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 1 {name=l10 lab=VBSF}
C {lab_pin.sym} 160 30 0 1 {name=l11 lab=GATE}
C {lab_pin.sym} 140 0 0 0 {name=l12 lab=VSS}
T {300k, below the GN corner
by 13 with Cgn in} 120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MSF L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l21 lab=GATE}
C {lab_pin.sym} 340 30 0 1 {name=l22 lab=SOURCE}
C {lab_pin.sym} 340 0 0 1 {name=l23 lab=VSS}
T {5 um fingers
gm 16 mS at 1.5 mA
Cgg 43 fF} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSINK L=1 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l30 lab=SOURCE}
C {lab_pin.sym} 480 0 0 0 {name=l31 lab=VNSINK}
C {lab_pin.sym} 520 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l33 lab=VSS}
T {60 units of the
VNSINK reference, 1.5 mA at tt
L=1 for low gm per mA: less noise} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 0 0 0 {name=RF W=2.85 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -30 0 1 {name=l40 lab=SOURCE}
C {lab_pin.sym} 680 30 0 1 {name=l41 lab=FB}
C {lab_pin.sym} 660 0 0 0 {name=l42 lab=VSS}
T {about 380 ohm at tt,
114 ohm per um of L
plus the 115 ohm heads} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CF model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l50 lab=FB}
C {lab_pin.sym} 840 30 0 1 {name=l51 lab=SOURCE}
T {40 fF: feedback at the band top,
traded against S21 there} 810 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=Cfb1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=Cfb2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l62 lab=FB}
C {lab_pin.sym} 1100 30 0 1 {name=l63 lab=GN}
C {lab_pin.sym} 980 -30 0 1 {name=l60 lab=FB}
C {lab_pin.sym} 980 30 0 1 {name=l61 lab=GN}
T {Cfb, 2 x 1 pF units, dominant
corner, 4 MHz with the 20k at GN} 950 60 0 0 0.2 0.2 {}
C {iopin.sym} 1200 0 0 0 {name=p70 lab=OUT1}
C {iopin.sym} 1200 40 0 0 {name=p71 lab=GN}
C {iopin.sym} 1200 80 0 0 {name=p72 lab=VBSF}
C {iopin.sym} 1200 120 0 0 {name=p73 lab=VNSINK}
C {iopin.sym} 1200 160 0 0 {name=p74 lab=VDD}
C {iopin.sym} 1200 200 0 0 {name=p75 lab=VSS}
