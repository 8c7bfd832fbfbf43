v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling and ground tie} -420 -160 0 0 0.4 0.4 {}
T {typed out by xschem/typeset/lna_decap.py: edit the sizes there} -420 -110 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 1 {name=p3 lab=VDDB}
C {iopin.sym} -300 120 0 1 {name=p4 lab=VSSB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 60 0 0 {name=CDC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 90 0 1 {name=l2 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 10 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 60 0 0 {name=CDC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 90 0 1 {name=l4 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 450 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 60 0 0 {name=CDC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 90 0 1 {name=l6 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 60 0 0 {name=CDC4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 90 0 1 {name=l8 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 1330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 60 0 0 {name=CDC5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 90 0 1 {name=l10 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 1770 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 60 0 0 {name=CDC6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 90 0 1 {name=l12 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 2210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 380 0 0 {name=CDC7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 350 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 410 0 1 {name=l14 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 10 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 380 0 0 {name=CDC8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 350 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 410 0 1 {name=l16 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 450 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 380 0 0 {name=CDC9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 350 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 410 0 1 {name=l18 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 890 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 380 0 0 {name=CDC10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 350 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 410 0 1 {name=l20 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 1330 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 380 0 0 {name=CDC11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 350 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 410 0 1 {name=l22 sig_type=std_logic lab=DCORE}
T {core decoupling unit} 1770 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2260 380 0 0 {name=RDC W=20 L=0.42 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2260 350 0 1 {name=l23 sig_type=std_logic lab=DCORE}
C {lab_pin.sym} 2260 410 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1 ohm, damps the core's decoupling against its pins} 2210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 700 0 0 {name=CDB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 670 0 1 {name=l25 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 60 730 0 1 {name=l26 sig_type=std_logic lab=DBUF}
T {buffer decoupling unit} 10 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=CDB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l27 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 500 730 0 1 {name=l28 sig_type=std_logic lab=DBUF}
T {buffer decoupling unit} 450 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 700 0 0 {name=CDB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 670 0 1 {name=l29 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 940 730 0 1 {name=l30 sig_type=std_logic lab=DBUF}
T {buffer decoupling unit} 890 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 700 0 0 {name=CDB4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 1 {name=l31 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1380 730 0 1 {name=l32 sig_type=std_logic lab=DBUF}
T {buffer decoupling unit} 1330 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 700 0 0 {name=CDB5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l33 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1820 730 0 1 {name=l34 sig_type=std_logic lab=DBUF}
T {buffer decoupling unit} 1770 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 700 0 0 {name=CDB6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 670 0 1 {name=l35 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 2260 730 0 1 {name=l36 sig_type=std_logic lab=DBUF}
T {buffer decoupling unit} 2210 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 60 1020 0 0 {name=RDB W=20 L=0.42 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 990 0 1 {name=l37 sig_type=std_logic lab=DBUF}
C {lab_pin.sym} 60 1050 0 1 {name=l38 sig_type=std_logic lab=VSSB}
T {1 ohm, damps the buffer's decoupling} 10 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 500 1020 0 0 {name=RTIE W=1 L=2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 990 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1050 0 1 {name=l40 sig_type=std_logic lab=VSSB}
T {100 ohm ground tie} 450 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 940 1020 0 0 {name=DTIEA model=diode_pw2nd_05v5 area=25 perim=40 spiceprefix=X}
C {lab_pin.sym} 940 1050 0 1 {name=l41 sig_type=std_logic lab=VSSB}
C {lab_pin.sym} 940 990 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {VSSB above VSS} 890 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1380 1020 0 0 {name=DTIEB model=diode_pw2nd_05v5 area=25 perim=40 spiceprefix=X}
C {lab_pin.sym} 1380 1050 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 990 0 1 {name=l44 sig_type=std_logic lab=VSSB}
T {VSS above VSSB} 1330 1090 0 0 0.2 0.2 {}
