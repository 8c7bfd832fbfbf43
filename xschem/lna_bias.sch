v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, trimmed IBN mirror and bias levels} -420 -160 0 0 0.4 0.4 {}
T {typed out by xschem/typeset/lna_bias.py: edit the sizes there} -420 -110 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=TRIM2}
C {iopin.sym} -300 40 0 1 {name=p2 lab=TRIM1}
C {iopin.sym} -300 80 0 1 {name=p3 lab=TRIM0}
C {iopin.sym} -300 120 0 1 {name=p4 lab=IBN}
C {iopin.sym} -300 160 0 1 {name=p5 lab=VCAS}
C {iopin.sym} -300 200 0 1 {name=p6 lab=VBSF}
C {iopin.sym} -300 240 0 1 {name=p7 lab=VBBUF}
C {iopin.sym} -300 280 0 1 {name=p8 lab=VNSINK}
C {iopin.sym} -300 320 0 1 {name=p9 lab=VTAIL}
C {iopin.sym} -300 360 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 400 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=MP1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l1 sig_type=std_logic lab=SC1}
C {lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 40 60 0 0 {name=l3 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {core diode, one unit} 10 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=MP2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=SC2}
C {lab_pin.sym} 520 90 0 1 {name=l6 sig_type=std_logic lab=VNG}
C {lab_pin.sym} 480 60 0 0 {name=l7 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 520 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {core mirror, one unit} 450 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MWC1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 90 0 1 {name=l10 sig_type=std_logic lab=SC1}
C {lab_pin.sym} 920 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {copy of the trim switch drop} 890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 60 0 0 {name=MWC2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 90 0 1 {name=l14 sig_type=std_logic lab=SC2}
C {lab_pin.sym} 1360 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {copy of the trim switch drop} 1330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 60 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l17 sig_type=std_logic lab=VNG}
C {lab_pin.sym} 1840 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 60 0 0 {name=l19 sig_type=std_logic lab=VNG}
C {lab_pin.sym} 1840 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {beta pair, 1x} 1770 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 60 0 0 {name=MN2 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 30 0 1 {name=l21 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 2280 90 0 1 {name=l22 sig_type=std_logic lab=NRS}
C {lab_pin.sym} 2240 60 0 0 {name=l23 sig_type=std_logic lab=VNG}
C {lab_pin.sym} 2280 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {beta pair, 4x as fingers} 2210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 380 0 0 {name=RS W=1 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 350 0 1 {name=l25 sig_type=std_logic lab=NRS}
C {lab_pin.sym} 60 410 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 380 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {sets core current, 14.5 uA} 10 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 410 0 1 {name=l29 sig_type=std_logic lab=NST}
C {lab_pin.sym} 480 380 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 380 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {weak pull-up, L 20 has no valid ss bin} 450 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 380 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 350 0 1 {name=l32 sig_type=std_logic lab=NST}
C {lab_pin.sym} 960 410 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 380 0 0 {name=l34 sig_type=std_logic lab=VNG}
C {lab_pin.sym} 960 380 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {senses core current} 890 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 380 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 350 0 1 {name=l36 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1400 410 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 380 0 0 {name=l38 sig_type=std_logic lab=NST}
C {lab_pin.sym} 1400 380 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {kick pulls VPG down, off once VNG rises} 1330 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 380 0 0 {name=MPB L=2 W=224 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 350 0 1 {name=l40 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1840 410 0 1 {name=l41 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 1800 380 0 0 {name=l42 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1840 380 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {14 units, base} 1770 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 380 0 0 {name=MPT2 L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 350 0 1 {name=l44 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2280 410 0 1 {name=l45 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 2240 380 0 0 {name=l46 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 2280 380 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {4 units, TRIM2} 2210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 700 0 0 {name=MPT1 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 670 0 1 {name=l48 sig_type=std_logic lab=S1}
C {lab_pin.sym} 80 730 0 1 {name=l49 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 40 700 0 0 {name=l50 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 80 700 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {2 units, TRIM1} 10 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MPT0 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l52 sig_type=std_logic lab=S0}
C {lab_pin.sym} 520 730 0 1 {name=l53 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 480 700 0 0 {name=l54 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 520 700 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {1 unit, TRIM0, 5.6 % step} 450 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 700 0 0 {name=MWB L=0.15 W=112 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 730 0 1 {name=l57 sig_type=std_logic lab=SB}
C {lab_pin.sym} 920 700 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 700 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {always on, matches the switch drop} 890 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 700 0 0 {name=MW2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 730 0 1 {name=l61 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1360 700 0 0 {name=l62 sig_type=std_logic lab=TRIM2B}
C {lab_pin.sym} 1400 700 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {TRIM2 switch} 1330 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 700 0 0 {name=MW1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 670 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 730 0 1 {name=l65 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1800 700 0 0 {name=l66 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 1840 700 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {TRIM1 switch} 1770 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 700 0 0 {name=MW0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 670 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 730 0 1 {name=l69 sig_type=std_logic lab=S0}
C {lab_pin.sym} 2240 700 0 0 {name=l70 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 2280 700 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {TRIM0 switch} 2210 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1020 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 990 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1050 0 1 {name=l73 sig_type=std_logic lab=TRIM2B}
C {lab_pin.sym} 40 1020 0 0 {name=l74 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 80 1020 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {inverter} 10 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1020 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 990 0 1 {name=l76 sig_type=std_logic lab=TRIM2B}
C {lab_pin.sym} 520 1050 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1020 0 0 {name=l78 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 520 1020 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {inverter} 450 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1020 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 990 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1050 0 1 {name=l81 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 920 1020 0 0 {name=l82 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 960 1020 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {inverter} 890 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1020 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 990 0 1 {name=l84 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 1400 1050 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1020 0 0 {name=l86 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1400 1020 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {inverter} 1330 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1020 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 990 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1050 0 1 {name=l89 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 1800 1020 0 0 {name=l90 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1840 1020 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {inverter} 1770 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1020 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 990 0 1 {name=l92 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 2280 1050 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 1020 0 0 {name=l94 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2280 1020 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {inverter} 2210 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1340 0 0 {name=MPC L=2 W=68 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1310 0 1 {name=l96 sig_type=std_logic lab=SCAS}
C {lab_pin.sym} 80 1370 0 1 {name=l97 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 40 1340 0 0 {name=l98 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 80 1340 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {4.25 units, 59 uA} 10 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1340 0 0 {name=MWCAS L=0.15 W=34 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1310 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1370 0 1 {name=l101 sig_type=std_logic lab=SCAS}
C {lab_pin.sym} 480 1340 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1340 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {copy of the trim switch drop} 450 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1340 0 0 {name=MC2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1310 0 1 {name=l104 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 960 1370 0 1 {name=l105 sig_type=std_logic lab=NX}
C {lab_pin.sym} 920 1340 0 0 {name=l106 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 960 1340 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {M2 at its current density} 890 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 1340 0 0 {name=RX W=1 L=10.61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 1310 0 1 {name=l108 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1380 1370 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1340 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {Vdsat of M1 plus 50 mV} 1330 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1340 0 0 {name=CCAS model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 1 {name=l111 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1820 1370 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {3 pF decoupling} 1770 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1340 0 0 {name=MPN L=2 W=58 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1310 0 1 {name=l113 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 2280 1370 0 1 {name=l114 sig_type=std_logic lab=VNSINK}
C {lab_pin.sym} 2240 1340 0 0 {name=l115 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 2280 1340 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {50 uA, 3.64 units} 2210 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1660 0 0 {name=MWNS L=0.15 W=29 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1630 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1690 0 1 {name=l118 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 40 1660 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1660 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {copy of the trim switch drop} 10 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1660 0 0 {name=MK1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1630 0 1 {name=l121 sig_type=std_logic lab=VNSINK}
C {lab_pin.sym} 520 1690 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1660 0 0 {name=l123 sig_type=std_logic lab=VNSINK}
C {lab_pin.sym} 520 1660 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {sink unit, 25 uA} 450 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1660 0 0 {name=MK2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1630 0 1 {name=l125 sig_type=std_logic lab=VNSINK}
C {lab_pin.sym} 960 1690 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1660 0 0 {name=l127 sig_type=std_logic lab=VNSINK}
C {lab_pin.sym} 960 1660 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {sink unit, 25 uA} 890 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1660 0 0 {name=CNS model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 1630 0 1 {name=l129 sig_type=std_logic lab=VNSINK}
C {lab_pin.sym} 1380 1690 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {3 pF decoupling} 1330 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1660 0 0 {name=MPV L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1630 0 1 {name=l131 sig_type=std_logic lab=SBUF}
C {lab_pin.sym} 1840 1690 0 1 {name=l132 sig_type=std_logic lab=VBBUF}
C {lab_pin.sym} 1800 1660 0 0 {name=l133 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1840 1660 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {one unit} 1770 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1660 0 0 {name=MWBUF L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1630 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1690 0 1 {name=l136 sig_type=std_logic lab=SBUF}
C {lab_pin.sym} 2240 1660 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 1660 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {copy of the trim switch drop} 2210 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1980 0 0 {name=MV L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1950 0 1 {name=l139 sig_type=std_logic lab=VBBUF}
C {lab_pin.sym} 80 2010 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1980 0 0 {name=l141 sig_type=std_logic lab=NGV}
C {lab_pin.sym} 80 1980 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {VGS near its flat point} 10 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1980 0 0 {name=R1 W=0.35 L=38.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1950 0 1 {name=l143 sig_type=std_logic lab=VBBUF}
C {lab_pin.sym} 500 2010 0 1 {name=l144 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 480 1980 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {VBBUF above VBSF} 450 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1980 0 0 {name=R2 W=0.35 L=137.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 1950 0 1 {name=l146 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 940 2010 0 1 {name=l147 sig_type=std_logic lab=NGV}
C {lab_pin.sym} 920 1980 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {VBSF above VGS} 890 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 1980 0 0 {name=R3 W=0.35 L=204.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 1950 0 1 {name=l149 sig_type=std_logic lab=NGV}
C {lab_pin.sym} 1380 2010 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1980 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {string current, 4 uA} 1330 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1980 0 0 {name=CSF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 1 {name=l152 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 1820 2010 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {2 pF decoupling} 1770 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 1980 0 0 {name=CBUF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 1950 0 1 {name=l154 sig_type=std_logic lab=VBBUF}
C {lab_pin.sym} 2260 2010 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {2 pF decoupling} 2210 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2300 0 0 {name=MPT L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2270 0 1 {name=l156 sig_type=std_logic lab=STAIL}
C {lab_pin.sym} 80 2330 0 1 {name=l157 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 40 2300 0 0 {name=l158 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 80 2300 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {one unit} 10 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2300 0 0 {name=MWTAIL L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2330 0 1 {name=l161 sig_type=std_logic lab=STAIL}
C {lab_pin.sym} 480 2300 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2300 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {copy of the trim switch drop} 450 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2300 0 0 {name=MT L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2270 0 1 {name=l164 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 960 2330 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2300 0 0 {name=l166 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 960 2300 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {half the OTA tail} 890 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 2300 0 0 {name=CTAIL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 2270 0 1 {name=l168 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1380 2330 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {1 pF decoupling} 1330 2370 0 0 0.2 0.2 {}
