v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling, rail snubbers and ground tie} -200 -340 0 0 0.6 0.6 {}
T {Each rail's decoupling rings against its pins near 1 GHz (about 1.2 nH on the core's pins, 1.5 nH on the buffer's).
A few plain units hold the rails at RF, and series RC units near the rail's characteristic impedance damp the ring.
Every MIM has its bottom plate on a ground, so the plates' substrate capacitance lands on VSS or VSSB.} -200 -270 0 0 0.3 0.3 {}
T {core: 2 plain units, 3.6 pF} -40 70 0 0 0.25 0.25 {}
T {core snubber: 12 units of 101 ohm and 1.8 pF, 8.4 ohm and 21.6 pF in all, against a rail Z0 of about 6.9 ohm (25.2 pF on 1.2 nH)} 180 70 0 0 0.25 0.25 {}
T {res_high_po 5.73 x 0.5 um: its heads are in the kit's model, which gives 101 ohm at tt} 180 110 0 0 0.25 0.25 {}
T {buffer: 1 plain unit} -40 410 0 0 0.25 0.25 {}
T {buffer snubber: 4 stacked units, two 101 ohm in parallel over a cap_mim_m3_1 under a cap_mim_m3_2,
12.6 ohm and 14.4 pF in all, against a rail Z0 of about 9.6 ohm (16.2 pF on 1.5 nH). Stacking halves the plates' area over the core's substrate.} 180 410 0 0 0.25 0.25 {}
T {ground tie} 2020 110 0 0 0.25 0.25 {}
T {101 ohm: damps each domain
through the other's pins} 1860 260 0 0 0.22 0.22 {}
T {clamps between the grounds,
DTIEA in an isolated p-well on VSSB} 2230 270 0 0 0.22 0.22 {}
C {iopin.sym} -160 -120 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 30 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 220 0 1 {name=p3 lab=VDDB}
C {iopin.sym} -160 370 0 1 {name=p4 lab=VSSB}
N -160 -120 1780 -120 {lab=VDD}
N -160 30 2400 30 {lab=VSS}
N -160 220 1100 220 {lab=VDDB}
N -160 370 2400 370 {lab=VSSB}
N 0 -120 0 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CDC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 100 -120 100 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CDC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 220 0 310 {lab=VDDB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 340 0 0 {name=CDB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 240 -90 0 0 {name=RSC1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -90 0 0 {name=l1 lab=VSS}
N 240 -60 240 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CSC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 380 -90 0 0 {name=RSC2 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -90 0 0 {name=l2 lab=VSS}
N 380 -60 380 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=CSC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 520 -90 0 0 {name=RSC3 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -90 0 0 {name=l3 lab=VSS}
N 520 -60 520 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CSC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 660 -90 0 0 {name=RSC4 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -90 0 0 {name=l4 lab=VSS}
N 660 -60 660 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=CSC4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 -90 0 0 {name=RSC5 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -90 0 0 {name=l5 lab=VSS}
N 800 -60 800 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CSC5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 940 -90 0 0 {name=RSC6 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -90 0 0 {name=l6 lab=VSS}
N 940 -60 940 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=CSC6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1080 -90 0 0 {name=RSC7 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -90 0 0 {name=l7 lab=VSS}
N 1080 -60 1080 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=CSC7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1220 -90 0 0 {name=RSC8 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -90 0 0 {name=l8 lab=VSS}
N 1220 -60 1220 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 0 0 0 {name=CSC8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1360 -90 0 0 {name=RSC9 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -90 0 0 {name=l9 lab=VSS}
N 1360 -60 1360 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 0 0 0 {name=CSC9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1500 -90 0 0 {name=RSC10 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -90 0 0 {name=l10 lab=VSS}
N 1500 -60 1500 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CSC10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1640 -90 0 0 {name=RSC11 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -90 0 0 {name=l11 lab=VSS}
N 1640 -60 1640 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=CSC11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1780 -90 0 0 {name=RSC12 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -90 0 0 {name=l12 lab=VSS}
N 1780 -60 1780 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 0 0 0 {name=CSC12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=RSB1A W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=RSB1B W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 250 0 0 {name=l23 lab=VSS}
N 300 280 400 280 {}
N 300 280 300 310 {}
N 400 280 400 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 340 0 0 {name=CSB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 340 2 0 {name=CSB1S model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 540 250 0 0 {name=RSB2A W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 250 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 250 0 0 {name=RSB2B W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 250 0 0 {name=l25 lab=VSS}
N 540 280 640 280 {}
N 540 280 540 310 {}
N 640 280 640 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 340 0 0 {name=CSB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 340 2 0 {name=CSB2S model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 780 250 0 0 {name=RSB3A W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 250 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 250 0 0 {name=RSB3B W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 250 0 0 {name=l27 lab=VSS}
N 780 280 880 280 {}
N 780 280 780 310 {}
N 880 280 880 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 340 0 0 {name=CSB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 880 340 2 0 {name=CSB3S model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1020 250 0 0 {name=RSB4A W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 250 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 250 0 0 {name=RSB4B W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 250 0 0 {name=l29 lab=VSS}
N 1020 280 1120 280 {}
N 1020 280 1020 310 {}
N 1120 280 1120 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 340 0 0 {name=CSB4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1120 340 2 0 {name=CSB4S model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 2040 30 2040 170 {lab=VSS}
N 2040 230 2040 370 {lab=VSSB}
C {sky130_fd_pr/res_high_po.sym} 2040 200 0 0 {name=RTIE W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=VSS}
N 2220 30 2220 170 {lab=VSS}
N 2220 230 2220 370 {lab=VSSB}
C {sky130_fd_pr/diode.sym} 2220 200 0 0 {name=DTIEA model=diode_pw2nd_05v5 area=25 perim=40 spiceprefix=X}
N 2400 30 2400 170 {lab=VSS}
N 2400 230 2400 370 {lab=VSSB}
C {sky130_fd_pr/diode.sym} 2400 200 2 0 {name=DTIEB model=diode_pw2nd_05v5 area=25 perim=40 spiceprefix=X}
