v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-reuse input stack} -200 -345 0 0 0.4 0.4 {}
T {No load resistor. OUT1 sits at VDD/2 because M1, M2 and M3 copy the replica.} -200 -298 0 0 0.2 0.2 {}
T {20 k, as Rbn} -295 -262 0 0 0.2 0.2 {}
T {50 k, DC return of IN
0.1 % of 50 ohm} -265 5 0 0 0.2 0.2 {}
T {Cp, 2 x 1 pF units
10x M3's gate
bottom plates on IN} 230 -200 0 0 0.2 0.2 {}
T {Cn, 2 x 1 pF units
10x M1's gate
bottom plates on IN} 230 -50 0 0 0.2 0.2 {}
T {20 k, little noise
current at GN
4 MHz with Cfb} 380 85 0 0 0.2 0.2 {}
T {64 x 4 um, M1's fingers
less gate and drain capacitance
for the band top, at a higher Vsg} 840 -265 0 0 0.2 0.2 {}
T {as M1, low Vdsat
keeps M1's drain still} 840 -105 0 0 0.2 0.2 {}
T {64 x 4 um, 27 uA/um
gm/Id near 9, about 60 mS} 840 35 0 0 0.2 0.2 {}
T {1/32 of M2, gives M1D
the drain voltage of M1} -60 195 0 0 0.2 0.2 {}
T {2 of M1's fingers
1/32, 0.22 mA} -60 315 0 0 0.2 0.2 {}
T {20 k with Cbn, 2 MHz
filter on the diode's noise} 230 175 0 0 0.2 0.2 {}
T {Cbn1 to Cbn4, 4 x 1 pF units} 240 225 0 0 0.2 0.2 {}
T {Ccas1 to Ccas4, 4 x 1 pF units
M2's gate at RF ground} 940 195 0 0 0.2 0.2 {}
N -480 -360 1330 -360 {lab=VDD}
N -480 420 1330 420 {lab=VSS}
N -480 -320 -400 -320 {lab=VBP}
N -400 -320 -400 -300 {lab=VBP}
N -420 -270 -420 420 {lab=VSS}
N -400 -240 -400 -220 {lab=GP}
N -400 -220 660 -220 {lab=GP}
N 600 -280 600 -220 {lab=GP}
N 600 -280 620 -280 {lab=GP}
N -340 -80 120 -80 {lab=IN}
N -280 -80 -280 -60 {lab=IN}
N -280 0 -280 20 {lab=VSS}
N -420 20 -280 20 {lab=VSS}
N -300 -30 -300 20 {lab=VSS}
N -60 -220 -60 -180 {lab=GP}
N -60 -120 -60 -80 {lab=IN}
N 120 -220 120 -180 {lab=GP}
N 120 -120 120 -80 {lab=IN}
N -60 -80 -60 -40 {lab=IN}
N -60 20 -60 60 {lab=GN}
N 120 -80 120 -40 {lab=IN}
N 120 20 120 60 {lab=GN}
N -120 60 660 60 {lab=GN}
N 580 60 580 90 {lab=GN}
N 580 150 580 260 {lab=VBN}
N 600 120 640 120 {lab=VSS}
N 640 120 640 200 {lab=VSS}
N 640 200 700 200 {lab=VSS}
N -340 160 120 160 {lab=IBN}
N -200 160 -200 190 {lab=IBN}
N -200 250 -200 310 {lab=NXD}
N -200 370 -200 420 {lab=VSS}
N -200 220 -80 220 {lab=VSS}
N -80 220 -80 420 {lab=VSS}
N -200 340 -80 340 {lab=VSS}
N -300 340 -240 340 {lab=IBN}
N -300 160 -300 340 {lab=IBN}
N 120 160 120 180 {lab=IBN}
N 120 240 120 260 {lab=VBN}
N 100 210 100 420 {lab=VSS}
N 120 260 620 260 {lab=VBN}
N 180 260 180 290 {lab=VBN}
N 180 350 180 420 {lab=VSS}
N 290 260 290 290 {lab=VBN}
N 290 350 290 420 {lab=VSS}
N 400 260 400 290 {lab=VBN}
N 400 350 400 420 {lab=VSS}
N 510 260 510 290 {lab=VBN}
N 510 350 510 420 {lab=VSS}
N 700 -360 700 -250 {lab=VDD}
N 700 -190 700 -110 {lab=OUT1}
N 700 -50 700 30 {lab=NX}
N 700 90 700 420 {lab=VSS}
N 700 -220 820 -220 {lab=VDD}
N 820 -360 820 -220 {lab=VDD}
N 700 -80 820 -80 {lab=VSS}
N 820 -80 820 420 {lab=VSS}
N 700 60 820 60 {lab=VSS}
N 700 -150 1060 -150 {lab=OUT1}
N 940 260 1330 260 {lab=VCAS}
N 940 260 940 290 {lab=VCAS}
N 940 350 940 420 {lab=VSS}
N 1050 260 1050 290 {lab=VCAS}
N 1050 350 1050 420 {lab=VSS}
N 1160 260 1160 290 {lab=VCAS}
N 1160 350 1160 420 {lab=VSS}
N 1270 260 1270 290 {lab=VCAS}
N 1270 350 1270 420 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 -220 0 0 {name=M3 L=0.15 W=256 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -80 0 0 {name=M2 L=0.15 W=256 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 60 0 0 {name=M1 L=0.15 W=256 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 340 0 0 {name=M1D L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 220 0 0 {name=M2D L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 580 120 2 0 {name=Rbn W=0.35 L=18.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -270 0 0 {name=Rbp W=0.35 L=18.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 210 0 0 {name=Rfn W=0.35 L=18.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -280 -30 0 0 {name=Rret W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -10 2 1 {name=Cn1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -10 2 1 {name=Cn2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -150 0 0 {name=Cp1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -150 0 0 {name=Cp2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 320 0 0 {name=Cbn1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 320 0 0 {name=Cbn2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=Cbn3 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 510 320 0 0 {name=Cbn4 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 320 0 0 {name=Ccas1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 320 0 0 {name=Ccas2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 320 0 0 {name=Ccas3 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1270 320 0 0 {name=Ccas4 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X hide_texts=true}
C {iopin.sym} -340 -80 0 1 {name=p1 lab=IN}
C {iopin.sym} -120 60 0 1 {name=p2 lab=GN}
C {iopin.sym} 620 -280 0 0 {name=p3 lab=GP}
C {iopin.sym} 1060 -150 0 0 {name=p4 lab=OUT1}
C {iopin.sym} -340 160 0 1 {name=p5 lab=IBN}
C {iopin.sym} 620 260 0 0 {name=p6 lab=VBN}
C {iopin.sym} -480 -320 0 1 {name=p7 lab=VBP}
C {iopin.sym} 1330 260 0 0 {name=p8 lab=VCAS}
C {iopin.sym} -480 -360 0 1 {name=p9 lab=VDD}
C {iopin.sym} -480 420 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 660 -80 0 0 {name=l1 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -240 220 0 0 {name=l2 sig_type=std_logic lab=VCAS}
C {lab_wire.sym} 700 -10 0 0 {name=l3 sig_type=std_logic lab=NX}
C {lab_wire.sym} -200 280 0 0 {name=l4 sig_type=std_logic lab=NXD}
