v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-transistor OTA of the replica loop} -420 -160 0 0 0.4 0.4 {}
T {typed out by xschem/typeset/lna_ota.py: edit the sizes there} -420 -110 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VREP}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VBP}
C {iopin.sym} -300 80 0 1 {name=p3 lab=VTAIL}
C {iopin.sym} -300 120 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=MIP L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l1 sig_type=std_logic lab=NA}
C {lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=NT}
C {lab_pin.sym} 40 60 0 0 {name=l3 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {non-inverting input, moderate inversion} 10 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MIN L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 90 0 1 {name=l6 sig_type=std_logic lab=NT}
C {lab_pin.sym} 480 60 0 0 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 520 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {inverting input, sized for 3 sigma offset} 450 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MLA L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 90 0 1 {name=l10 sig_type=std_logic lab=NA}
C {lab_pin.sym} 920 60 0 0 {name=l11 sig_type=std_logic lab=NA}
C {lab_pin.sym} 960 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {mirror load, long for matching} 890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 60 0 0 {name=MLB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 90 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1360 60 0 0 {name=l15 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1400 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {mirror load, long for matching} 1330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 380 0 0 {name=MTL L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 350 0 1 {name=l17 sig_type=std_logic lab=NT}
C {lab_pin.sym} 80 410 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 380 0 0 {name=l19 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 80 380 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {tail 27.5 uA, 2x the VTAIL diode} 10 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 380 0 0 {name=RD1 W=0.35 L=101.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 350 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 410 0 1 {name=l22 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 380 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {VDD/2 divider, 9 uA} 450 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 380 0 0 {name=RD2 W=0.35 L=101.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 350 0 1 {name=l24 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 940 410 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 380 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {VDD/2 divider, 9 uA} 890 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 380 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 350 0 1 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 410 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {dominant pole on VBP, 5.0 pF} 1330 450 0 0 0.2 0.2 {}
