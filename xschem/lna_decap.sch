v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling, rail snubbers and ground tie} -200 -320 0 0 0.5 0.5 {}
T {Each rail's decoupling rings against its pins near 1 GHz (about 1.2 nH on the core's pins, 1.5 nH on the buffer's).
A few plain units hold the rails at RF, and series RC units near the rail's characteristic impedance damp the ring.
Every MIM has its bottom plate (c1) on a ground, so the plates' substrate capacitance lands on VSS or VSSB.} -200 -270 0 0 0.25 0.25 {}
T {core: 2 plain units, 3.6 pF} -40 70 0 0 0.22 0.22 {}
T {core snubber: 12 units of 101 ohm and 1.8 pF, 8.4 ohm and 21.6 pF in all (Z0 about 7.7 ohm)} 180 70 0 0 0.22 0.22 {}
T {buffer: 1 plain unit} -40 410 0 0 0.22 0.22 {}
T {buffer snubber: 8 units, 12.6 ohm and 14.4 pF in all (Z0 about 11.8 ohm)} 180 410 0 0 0.22 0.22 {}
T {res_high_po 5.73 x 0.5 um: its heads are in the kit's model, so 101 ohm at tt} 180 100 0 0 0.2 0.2 {}
T {ground tie} 1460 90 0 0 0.22 0.22 {}
T {101 ohm: damps each
domain through the
other's pins} 1330 185 0 0 0.2 0.2 {}
T {clamps between the grounds,
DTIEA in an isolated p-well on VSSB} 1590 250 0 0 0.2 0.2 {}
C {iopin.sym} -160 -120 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 30 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 220 0 1 {name=p3 lab=VDDB}
C {iopin.sym} -160 370 0 1 {name=p4 lab=VSSB}
N -160 -120 1300 -120 {lab=VDD}
N -160 30 1700 30 {lab=VSS}
N -160 220 900 220 {lab=VDDB}
N -160 370 1700 370 {lab=VSSB}
N 0 -120 0 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CDC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 80 -120 80 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 0 0 0 {name=CDC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 220 0 310 {lab=VDDB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 340 0 0 {name=CDB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 -90 0 0 {name=RSC1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -90 0 0 {name=l1 lab=VSS}
N 200 -60 200 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CSC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 -90 0 0 {name=RSC2 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -90 0 0 {name=l2 lab=VSS}
N 300 -60 300 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 -90 0 0 {name=RSC3 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -90 0 0 {name=l3 lab=VSS}
N 400 -60 400 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CSC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 500 -90 0 0 {name=RSC4 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -90 0 0 {name=l4 lab=VSS}
N 500 -60 500 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CSC4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 -90 0 0 {name=RSC5 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -90 0 0 {name=l5 lab=VSS}
N 600 -60 600 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSC5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 -90 0 0 {name=RSC6 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -90 0 0 {name=l6 lab=VSS}
N 700 -60 700 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CSC6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 -90 0 0 {name=RSC7 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -90 0 0 {name=l7 lab=VSS}
N 800 -60 800 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CSC7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 900 -90 0 0 {name=RSC8 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -90 0 0 {name=l8 lab=VSS}
N 900 -60 900 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CSC8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 -90 0 0 {name=RSC9 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -90 0 0 {name=l9 lab=VSS}
N 1000 -60 1000 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CSC9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1100 -90 0 0 {name=RSC10 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -90 0 0 {name=l10 lab=VSS}
N 1100 -60 1100 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CSC10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1200 -90 0 0 {name=RSC11 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -90 0 0 {name=l11 lab=VSS}
N 1200 -60 1200 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CSC11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1300 -90 0 0 {name=RSC12 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -90 0 0 {name=l12 lab=VSS}
N 1300 -60 1300 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CSC12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=RSB1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 250 0 0 {name=l21 lab=VSS}
N 200 280 200 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 340 0 0 {name=CSB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=RSB2 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=VSS}
N 300 280 300 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 340 0 0 {name=CSB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=RSB3 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 250 0 0 {name=l23 lab=VSS}
N 400 280 400 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 340 0 0 {name=CSB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=RSB4 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 250 0 0 {name=l24 lab=VSS}
N 500 280 500 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 340 0 0 {name=CSB4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=RSB5 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 250 0 0 {name=l25 lab=VSS}
N 600 280 600 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 340 0 0 {name=CSB5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 250 0 0 {name=RSB6 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 250 0 0 {name=l26 lab=VSS}
N 700 280 700 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 340 0 0 {name=CSB6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=RSB7 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 250 0 0 {name=l27 lab=VSS}
N 800 280 800 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 340 0 0 {name=CSB7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=RSB8 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 250 0 0 {name=l28 lab=VSS}
N 900 280 900 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 340 0 0 {name=CSB8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1500 30 1500 170 {lab=VSS}
N 1500 230 1500 370 {lab=VSSB}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RTIE W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 200 0 0 {name=l40 lab=VSS}
N 1600 30 1600 170 {lab=VSS}
N 1600 230 1600 370 {lab=VSSB}
C {sky130_fd_pr/diode.sym} 1600 200 0 0 {name=DTIEA model=diode_pw2nd_05v5 area=25 perim=40 spiceprefix=X}
N 1700 30 1700 170 {lab=VSS}
N 1700 230 1700 370 {lab=VSSB}
C {sky130_fd_pr/diode.sym} 1700 200 2 0 {name=DTIEB model=diode_pw2nd_05v5 area=25 perim=40 spiceprefix=X}
