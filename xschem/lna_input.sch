v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-reuse input stack} -300 -420 0 0 0.5 0.5 {}
T {the stack feeds no load resistor: OUT1 sits at VDD/2 because M1, M2, M3 copy the replica} -300 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3 L=0.15 W=256 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {64 x 4 um, M1's fingers: less gate and drain
capacitance for the band top, at a higher Vsg} 60 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=p1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=p2 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=p3 lab=OUT1}
C {lab_pin.sym} -20 -200 0 0 {name=p4 lab=GP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=256 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M1: low Vdsat, keeps M1's drain still} 60 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=OUT1}
C {lab_pin.sym} 20 0 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=NX}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=256 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {64 x 4 um: 27 uA/um, gm/Id near 9, about 60 mS} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=p9 lab=NX}
C {lab_pin.sym} 20 200 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=p12 lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M1D L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 fingers of M1's: 1/32, 0.22 mA} 460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=p13 lab=NXD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2D L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/32 of M2: gives M1D the drain voltage of M1} 460 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p60 lab=IBN}
C {lab_pin.sym} 420 0 0 1 {name=p61 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=p62 lab=NXD}
C {lab_pin.sym} 380 0 0 0 {name=p63 lab=VCAS}
C {lab_pin.sym} 420 200 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=p16 lab=IBN}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=Rbn W=0.35 L=18.4 model=res_high_po spiceprefix=X mult=1}
T {20 k: noise current small at GN, 4 MHz with Cfb} 720 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 1 {name=p21 lab=VBN}
C {lab_pin.sym} 700 30 0 1 {name=p22 lab=GN}
C {lab_pin.sym} 680 0 0 0 {name=p23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rbp W=0.35 L=18.4 model=res_high_po spiceprefix=X mult=1}
T {20 k: as Rbn} 920 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=p24 lab=VBP}
C {lab_pin.sym} 900 30 0 1 {name=p25 lab=GP}
C {lab_pin.sym} 880 0 0 0 {name=p26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=Rfn W=0.35 L=18.4 model=res_high_po spiceprefix=X mult=1}
T {20 k with Cbn: 2 MHz filter on the diode's noise} 720 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 170 0 1 {name=p27 lab=IBN}
C {lab_pin.sym} 700 230 0 1 {name=p28 lab=VBN}
C {lab_pin.sym} 680 200 0 0 {name=p29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=Rret W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
T {50 k: DC return of IN, 0.1 % of 50 ohm} 1120 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 1 {name=p34 lab=IN}
C {lab_pin.sym} 1100 30 0 1 {name=p35 lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=p36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=Cn1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=pcn0a lab=GN}
C {lab_pin.sym} 1500 -170 0 1 {name=pcn0b lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -200 0 0 {name=Cn2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=pcn1a lab=GN}
C {lab_pin.sym} 1620 -170 0 1 {name=pcn1b lab=IN}
T {Cn, 2 x 1 pF units: 10x M1's gate, bottom plates on IN} 1520 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Cp1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=pcp0a lab=GP}
C {lab_pin.sym} 1500 30 0 1 {name=pcp0b lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 0 0 0 {name=Cp2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=pcp1a lab=GP}
C {lab_pin.sym} 1620 30 0 1 {name=pcp1b lab=IN}
T {Cp, 2 x 1 pF units: 10x M3's gate, bottom plates on IN} 1520 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=Cbn1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=pcbn0a lab=VBN}
C {lab_pin.sym} 1500 230 0 1 {name=pcbn0b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 200 0 0 {name=Cbn2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=pcbn1a lab=VBN}
C {lab_pin.sym} 1620 230 0 1 {name=pcbn1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 200 0 0 {name=Cbn3 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 170 0 1 {name=pcbn2a lab=VBN}
C {lab_pin.sym} 1740 230 0 1 {name=pcbn2b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 200 0 0 {name=Cbn4 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 170 0 1 {name=pcbn3a lab=VBN}
C {lab_pin.sym} 1860 230 0 1 {name=pcbn3b lab=VSS}
T {Cbn, 4 x 1 pF units: 2 MHz filter on the diode's noise} 1520 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=Ccas1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=pccas0a lab=VCAS}
C {lab_pin.sym} 1500 430 0 1 {name=pccas0b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 400 0 0 {name=Ccas2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=pccas1a lab=VCAS}
C {lab_pin.sym} 1620 430 0 1 {name=pccas1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 400 0 0 {name=Ccas3 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 370 0 1 {name=pccas2a lab=VCAS}
C {lab_pin.sym} 1740 430 0 1 {name=pccas2b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 400 0 0 {name=Ccas4 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 370 0 1 {name=pccas3a lab=VCAS}
C {lab_pin.sym} 1860 430 0 1 {name=pccas3b lab=VSS}
T {Ccas, 4 x 1 pF units: M2's gate at RF ground} 1520 320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 1 {name=p50 lab=IN}
C {iopin.sym} -300 -270 0 1 {name=p51 lab=GN}
C {iopin.sym} -300 -240 0 1 {name=p52 lab=GP}
C {iopin.sym} -300 -210 0 1 {name=p53 lab=OUT1}
C {iopin.sym} -300 -180 0 1 {name=p54 lab=IBN}
C {iopin.sym} -300 -150 0 1 {name=p55 lab=VBN}
C {iopin.sym} -300 -120 0 1 {name=p56 lab=VBP}
C {iopin.sym} -300 -90 0 1 {name=p57 lab=VCAS}
C {iopin.sym} -300 -60 0 1 {name=p58 lab=VDD}
C {iopin.sym} -300 -30 0 1 {name=p59 lab=VSS}
