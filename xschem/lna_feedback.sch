v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback follower SF1 and the low-gain switches} -440 -240 0 0 0.4 0.4 {}
T {RF and CF from its source into GN through Cfb; LOWGAIN high shunts OUT1 and lowers RF} -440 -195 0 0 0.2 0.2 {}
T {Cs, 2 x 1 pF units, 46x SF1 Cgg
0.26 MHz with RG, bottom plates
on GATE, so not on OUT1} -300 20 0 0 0.2 0.2 {}
T {270 k, below the GN corner
by 13 with Cgn in; xhigh poly
for a sixth of high poly's area} 0 -180 0 0 0.2 0.2 {}
T {5 um fingers, gm 16 mS
at 1.5 mA, Cgg 43 fF} 360 -130 0 0 0.2 0.2 {}
T {60 units of the VNSINK
reference, 1.5 mA at tt
L=1 for low gm per mA
and so less noise} 360 100 0 0 0.2 0.2 {}
T {about 380 ohm at tt
114 ohm per um of L
plus the 115 ohm heads} 595 115 0 0 0.2 0.2 {}
T {40 fF, feedback at the band top
traded against S21 there} 800 -70 0 0 0.2 0.2 {}
T {Cfb, 2 x 1 pF units, dominant
corner, 4 MHz with the 20 k at GN} 920 250 0 0 0.2 0.2 {}
N -440 -260 1560 -260 {lab=VDD}
N -440 300 1560 300 {lab=VSS}
N -440 0 -120 0 {lab=OUT1}
N -300 -100 -300 -80 {lab=GATE}
N -300 -20 -300 0 {lab=OUT1}
N -120 -100 -120 -80 {lab=GATE}
N -120 -20 -120 0 {lab=OUT1}
N -300 -100 180 -100 {lab=GATE}
N 40 -100 40 -80 {lab=GATE}
N 40 -20 40 40 {lab=VBSF}
N 40 40 80 40 {lab=VBSF}
N 0 -50 20 -50 {lab=VSS}
N 0 -50 0 300 {lab=VSS}
N 120 120 180 120 {lab=VNSINK}
N 220 -260 220 -130 {lab=VDD}
N 220 -70 220 90 {lab=SOURCE}
N 220 150 220 300 {lab=VSS}
N 220 -100 340 -100 {lab=VSS}
N 340 -100 340 300 {lab=VSS}
N 220 120 340 120 {lab=VSS}
N 220 0 780 0 {lab=SOURCE}
N 780 0 900 0 {lab=SOURCE}
N 580 0 580 20 {lab=SOURCE}
N 580 80 580 100 {lab=FB}
N 560 50 560 300 {lab=VSS}
N 780 0 780 20 {lab=SOURCE}
N 780 80 780 100 {lab=FB}
N 580 100 1080 100 {lab=FB}
N 900 100 900 160 {lab=FB}
N 900 220 900 240 {lab=GN}
N 1080 100 1080 160 {lab=FB}
N 1080 220 1080 240 {lab=GN}
N 900 240 1200 240 {lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -50 2 0 {name=Cs1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -50 2 0 {name=Cs2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 -50 2 1 {name=RG W=0.35 L=37 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MSF L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MSINK L=1 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 580 50 0 0 {name=RF W=2.85 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 50 2 1 {name=CF model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 190 0 0 {name=Cfb1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 190 0 0 {name=Cfb2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {iopin.sym} -440 0 0 1 {name=p1 lab=OUT1}
C {iopin.sym} 1200 240 0 0 {name=p2 lab=GN}
C {iopin.sym} 80 40 0 0 {name=p3 lab=VBSF}
C {iopin.sym} 120 120 0 1 {name=p4 lab=VNSINK}
C {iopin.sym} -440 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -440 300 0 1 {name=p6 lab=VSS}
C {lab_wire.sym} 220 40 0 0 {name=l1 sig_type=std_logic lab=SOURCE}
C {lab_wire.sym} 900 130 0 0 {name=l2 sig_type=std_logic lab=FB}
C {lab_wire.sym} 140 -100 0 0 {name=l3 sig_type=std_logic lab=GATE}
T {Csh, 3 pF, 13 ohm at 4 GHz,
top plate on OUT1, bottom
plate on X, the switch side} -440 320 0 0 0.2 0.2 {}
T {MSH, 28 um low-Vt, 14 to 31 ohm
on over the corners; off, about
10 fF on X at VDD, which OUT1
sees through Csh} -250 320 0 0 0.2 0.2 {}
T {MRF, 12 um, about 130 ohm on, so
RF falls to about 100 ohm and the
input stays matched at the low gain.
Its drain is on FB} 600 175 0 0 0.2 0.2 {}
T {LOWGAIN decoded by two inverters,
so that the pin sees one small gate
and LG drives the switches} 1240 -220 0 0 0.2 0.2 {}
T {1 / 0.15 and 2 / 0.15,
2 / 0.15 and 4 / 0.15} 1240 200 0 0 0.2 0.2 {}
N -340 0 -340 50 {lab=OUT1}
N -340 110 -340 150 {lab=X}
N -340 210 -340 300 {lab=VSS}
N -340 180 -300 180 {lab=VSS}
N -300 180 -300 300 {lab=VSS}
N -340 130 -240 130 {lab=X}
N -240 130 -240 150 {lab=X}
N -240 210 -240 240 {lab=LGB}
N -260 180 -300 180 {lab=VSS}
N -420 180 -380 180 {lab=LG}
N 900 0 900 20 {lab=SOURCE}
N 900 80 900 100 {lab=FB}
N 900 50 1010 50 {lab=VSS}
N 830 50 860 50 {lab=LG}
N 1340 -260 1340 30 {lab=VDD}
N 1340 60 1370 60 {lab=VDD}
N 1370 -260 1370 60 {lab=VDD}
N 1340 90 1340 120 {lab=LGB}
N 1340 180 1340 300 {lab=VSS}
N 1340 150 1370 150 {lab=VSS}
N 1370 150 1370 300 {lab=VSS}
N 1300 60 1300 105 {lab=LOWGAIN}
N 1300 105 1300 150 {lab=LOWGAIN}
N 1260 105 1300 105 {lab=LOWGAIN}
N 1340 105 1420 105 {lab=LGB}
N 1420 60 1420 105 {lab=LGB}
N 1420 105 1420 150 {lab=LGB}
N 1460 -260 1460 30 {lab=VDD}
N 1460 60 1490 60 {lab=VDD}
N 1490 -260 1490 60 {lab=VDD}
N 1460 90 1460 120 {lab=LG}
N 1460 180 1460 300 {lab=VSS}
N 1460 150 1490 150 {lab=VSS}
N 1490 150 1490 300 {lab=VSS}
N 1460 105 1540 105 {lab=LG}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 80 0 0 {name=Csh model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 180 0 0 {name=MSH L=0.15 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 50 2 1 {name=MRF L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 60 0 0 {name=MPI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 150 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 60 0 0 {name=MPI2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 150 0 0 {name=MNI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 1260 105 0 1 {name=p7 lab=LOWGAIN}
C {lab_wire.sym} -340 130 0 0 {name=l4 sig_type=std_logic lab=X}
C {lab_wire.sym} -410 180 0 0 {name=l5 sig_type=std_logic lab=LG}
C {lab_wire.sym} 840 50 0 0 {name=l6 sig_type=std_logic lab=LG}
C {lab_wire.sym} 1010 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1530 105 0 0 {name=l7 sig_type=std_logic lab=LG}
C {lab_wire.sym} 1380 105 0 0 {name=l8 sig_type=std_logic lab=LGB}
C {sky130_fd_pr/res_xhigh_po.sym} -240 180 0 0 {name=RX W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_wire.sym} -240 230 0 0 {name=l9 sig_type=std_logic lab=LGB}
T {RX, 100 k from LGB, holds X at
VDD while MSH is off, so its drain
junction is reverse biased and X
never floats. No DC current in
either setting} -60 320 0 0 0.2 0.2 {}
