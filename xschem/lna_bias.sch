v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, trimmed IBN mirror and bias levels} 1600 -1470 0 0 0.4 0.4 {}
T {beta multiplier core} -100 -1450 0 0 0.25 0.25 {}
T {start-up} 560 -1450 0 0 0.25 0.25 {}
T {cascode bias} 1140 -1450 0 0 0.25 0.25 {}
T {copy of the trim
switch drop} 30 -1272 0 0 0.2 0.2 {}
T {core diode
one unit} 30 -1152 0 0 0.2 0.2 {}
T {beta pair, 4x
as fingers} 70 -1010 0 0 0.2 0.2 {}
T {9.91 k, sets core
current, 14.5 uA} 35 -893 0 0 0.2 0.2 {}
T {copy of the trim
switch drop} 330 -1272 0 0 0.2 0.2 {}
T {core mirror
one unit} 330 -1152 0 0 0.2 0.2 {}
T {beta pair, 1x} 330 -992 0 0 0.2 0.2 {}
T {weak pull-up
L 20 has no
valid ss bin} 630 -1152 0 0 0.2 0.2 {}
T {senses core
current} 630 -992 0 0 0.2 0.2 {}
T {kick pulls
VPG down, off
once VNG rises} 910 -992 0 0 0.2 0.2 {}
T {copy of the trim
switch drop} 1230 -1272 0 0 0.2 0.2 {}
T {4.25 units
59 uA} 1230 -1152 0 0 0.2 0.2 {}
T {M2 at its
current density} 1230 -992 0 0 0.2 0.2 {}
T {7 k: M1 0.15 to 0.25 V
above its Vdsat} 1235 -893 0 0 0.2 0.2 {}
T {3 pF decoupling} 1455 -985 0 0 0.2 0.2 {}
T {trim inverters} -60 -820 0 0 0.25 0.25 {}
T {trimmed IBN mirror, 15 + code units of one 8/2 finger pair} 960 -840 0 0 0.25 0.25 {}
T {source switches, 8 um a unit, so every unit sees the same drop} 960 -805 0 0 0.25 0.25 {}
T {TRIM2 inverter} 30 -352 0 0 0.2 0.2 {}
T {TRIM1 inverter} 390 -352 0 0 0.2 0.2 {}
T {TRIM0 inverter} 750 -352 0 0 0.2 0.2 {}
T {always on, matches
the switch drop} 1030 -632 0 0 0.2 0.2 {}
T {14 units, base} 1030 -512 0 0 0.2 0.2 {}
T {TRIM2 switch} 1310 -632 0 0 0.2 0.2 {}
T {4 units, TRIM2} 1310 -512 0 0 0.2 0.2 {}
T {TRIM1 switch} 1590 -632 0 0 0.2 0.2 {}
T {2 units, TRIM1} 1590 -512 0 0 0.2 0.2 {}
T {TRIM0 switch} 1870 -632 0 0 0.2 0.2 {}
T {1 unit, TRIM0
5.6 % step} 1870 -512 0 0 0.2 0.2 {}
T {sink reference} 1540 -180 0 0 0.25 0.25 {}
T {follower gate levels, VGS multiplier} 460 -180 0 0 0.25 0.25 {}
T {OTA tail reference} -100 -180 0 0 0.25 0.25 {}
T {copy of the trim
switch drop} 1630 8 0 0 0.2 0.2 {}
T {50 uA
3.64 units} 1630 128 0 0 0.2 0.2 {}
T {sink unit
25 uA} 1630 288 0 0 0.2 0.2 {}
T {sink unit
25 uA} 1810 288 0 0 0.2 0.2 {}
T {3 pF decoupling} 2015 295 0 0 0.2 0.2 {}
T {copy of the trim
switch drop} 590 8 0 0 0.2 0.2 {}
T {one unit} 590 125 0 0 0.2 0.2 {}
T {VGS near its
flat point} 500 352 0 0 0.2 0.2 {}
T {38 k, VBBUF above VBSF} 860 175 0 0 0.2 0.2 {}
T {135 k, VBSF above VGS} 860 265 0 0 0.2 0.2 {}
T {200 k, string
current, 4 uA} 860 350 0 0 0.2 0.2 {}
T {2 pF decoupling} 1015 325 0 0 0.2 0.2 {}
T {2 pF decoupling} 1255 235 0 0 0.2 0.2 {}
T {copy of the trim
switch drop} 30 8 0 0 0.2 0.2 {}
T {one unit} 30 125 0 0 0.2 0.2 {}
T {half the OTA tail} 30 288 0 0 0.2 0.2 {}
T {1 pF decoupling} 255 295 0 0 0.2 0.2 {}
N -200 -1480 -200 -120 {lab=VDD}
N -200 -1400 1400 -1400 {lab=VDD}
N -200 -760 2100 -760 {lab=VDD}
N -200 -120 2200 -120 {lab=VDD}
N -160 -860 2560 -860 {lab=VSS}
N -160 -220 2560 -220 {lab=VSS}
N -240 420 2560 420 {lab=VSS}
N 2560 -860 2560 420 {lab=VSS}
N 20 -1400 20 -1330 {lab=VDD}
N -100 -1300 -20 -1300 {lab=VSS}
N -100 -1300 -100 -860 {lab=VSS}
N 20 -1300 140 -1300 {lab=VDD}
N 20 -1270 20 -1210 {lab=SC1}
N 20 -1180 140 -1180 {lab=VDD}
N 140 -1400 140 -1180 {lab=VDD}
N -40 -1180 -20 -1180 {lab=VPG}
N -40 -1180 -40 -1130 {lab=VPG}
N -40 -1130 20 -1130 {lab=VPG}
N 20 -1150 20 -1050 {lab=VPG}
N 20 -1100 240 -1100 {lab=VPG}
N 240 -1180 240 -1100 {lab=VPG}
N 240 -1180 280 -1180 {lab=VPG}
N -100 -1020 20 -1020 {lab=VSS}
N 20 -990 20 -950 {lab=NRS}
N 20 -890 20 -860 {lab=VSS}
N -100 -920 0 -920 {lab=VSS}
N 60 -1020 280 -1020 {lab=VNG}
N 320 -1400 320 -1330 {lab=VDD}
N 200 -1300 280 -1300 {lab=VSS}
N 200 -1300 200 -860 {lab=VSS}
N 320 -1300 440 -1300 {lab=VDD}
N 320 -1270 320 -1210 {lab=SC2}
N 320 -1180 440 -1180 {lab=VDD}
N 440 -1400 440 -1180 {lab=VDD}
N 320 -1150 320 -1050 {lab=VNG}
N 280 -1070 280 -1020 {lab=VNG}
N 280 -1070 320 -1070 {lab=VNG}
N 320 -990 320 -860 {lab=VSS}
N 320 -1020 440 -1020 {lab=VSS}
N 440 -1020 440 -860 {lab=VSS}
N 320 -1100 540 -1100 {lab=VNG}
N 540 -1100 540 -1020 {lab=VNG}
N 540 -1020 580 -1020 {lab=VNG}
N 620 -1400 620 -1210 {lab=VDD}
N 500 -1180 580 -1180 {lab=VSS}
N 500 -1180 500 -860 {lab=VSS}
N 620 -1180 740 -1180 {lab=VDD}
N 740 -1400 740 -1180 {lab=VDD}
N 620 -1150 620 -1050 {lab=NST}
N 620 -990 620 -860 {lab=VSS}
N 620 -1020 740 -1020 {lab=VSS}
N 740 -1020 740 -860 {lab=VSS}
N 620 -1100 820 -1100 {lab=NST}
N 820 -1100 820 -1020 {lab=NST}
N 820 -1020 860 -1020 {lab=NST}
N 900 -1100 900 -1050 {lab=VPG}
N 900 -990 900 -860 {lab=VSS}
N 900 -1020 1000 -1020 {lab=VSS}
N 1000 -1020 1000 -860 {lab=VSS}
N 1220 -1400 1220 -1330 {lab=VDD}
N 1100 -1300 1180 -1300 {lab=VSS}
N 1100 -1300 1100 -860 {lab=VSS}
N 1220 -1300 1340 -1300 {lab=VDD}
N 1220 -1270 1220 -1210 {lab=SCAS}
N 1220 -1180 1340 -1180 {lab=VDD}
N 1340 -1400 1340 -1180 {lab=VDD}
N 1220 -1150 1220 -1050 {lab=VCAS}
N 1180 -1070 1180 -1020 {lab=VCAS}
N 1180 -1070 1220 -1070 {lab=VCAS}
N 1220 -990 1220 -950 {lab=NX}
N 1220 -890 1220 -860 {lab=VSS}
N 1220 -1020 1340 -1020 {lab=VSS}
N 1340 -1020 1340 -860 {lab=VSS}
N 1100 -920 1200 -920 {lab=VSS}
N 1220 -1100 1560 -1100 {lab=VCAS}
N 1440 -1100 1440 -1050 {lab=VCAS}
N 1440 -990 1440 -860 {lab=VSS}
N 20 -760 20 -570 {lab=VDD}
N 20 -540 120 -540 {lab=VDD}
N 120 -760 120 -540 {lab=VDD}
N -20 -540 -20 -380 {lab=TRIM2}
N -80 -460 -20 -460 {lab=TRIM2}
N 20 -510 20 -410 {lab=TRIM2B}
N 20 -460 60 -460 {lab=TRIM2B}
N 20 -350 20 -220 {lab=VSS}
N 20 -380 120 -380 {lab=VSS}
N 120 -380 120 -220 {lab=VSS}
N 380 -760 380 -570 {lab=VDD}
N 380 -540 480 -540 {lab=VDD}
N 480 -760 480 -540 {lab=VDD}
N 340 -540 340 -380 {lab=TRIM1}
N 280 -460 340 -460 {lab=TRIM1}
N 380 -510 380 -410 {lab=TRIM1B}
N 380 -460 420 -460 {lab=TRIM1B}
N 380 -350 380 -220 {lab=VSS}
N 380 -380 480 -380 {lab=VSS}
N 480 -380 480 -220 {lab=VSS}
N 740 -760 740 -570 {lab=VDD}
N 740 -540 840 -540 {lab=VDD}
N 840 -760 840 -540 {lab=VDD}
N 700 -540 700 -380 {lab=TRIM0}
N 640 -460 700 -460 {lab=TRIM0}
N 740 -510 740 -410 {lab=TRIM0B}
N 740 -460 780 -460 {lab=TRIM0B}
N 740 -350 740 -220 {lab=VSS}
N 740 -380 840 -380 {lab=VSS}
N 840 -380 840 -220 {lab=VSS}
N 1020 -760 1020 -690 {lab=VDD}
N 900 -660 980 -660 {lab=VSS}
N 900 -660 900 -220 {lab=VSS}
N 1020 -660 1140 -660 {lab=VDD}
N 1020 -630 1020 -570 {lab=SB}
N 1020 -540 1140 -540 {lab=VDD}
N 1140 -760 1140 -540 {lab=VDD}
N 1020 -510 1020 -460 {lab=IBN}
N 1300 -760 1300 -690 {lab=VDD}
N 1300 -660 1420 -660 {lab=VDD}
N 1300 -630 1300 -570 {lab=S2}
N 1300 -540 1420 -540 {lab=VDD}
N 1420 -760 1420 -540 {lab=VDD}
N 1300 -510 1300 -460 {lab=IBN}
N 1580 -760 1580 -690 {lab=VDD}
N 1580 -660 1700 -660 {lab=VDD}
N 1580 -630 1580 -570 {lab=S1}
N 1580 -540 1700 -540 {lab=VDD}
N 1700 -760 1700 -540 {lab=VDD}
N 1580 -510 1580 -460 {lab=IBN}
N 1860 -760 1860 -690 {lab=VDD}
N 1860 -660 1980 -660 {lab=VDD}
N 1860 -630 1860 -570 {lab=S0}
N 1860 -540 1980 -540 {lab=VDD}
N 1980 -760 1980 -540 {lab=VDD}
N 1860 -510 1860 -460 {lab=IBN}
N 1020 -460 2060 -460 {lab=IBN}
N 1620 -120 1620 -50 {lab=VDD}
N 1500 -20 1580 -20 {lab=VSS}
N 1500 -20 1500 420 {lab=VSS}
N 1620 -20 1740 -20 {lab=VDD}
N 1620 10 1620 70 {lab=SNS}
N 1620 100 1740 100 {lab=VDD}
N 1740 -120 1740 100 {lab=VDD}
N 1620 130 1620 230 {lab=VNSINK}
N 1580 200 1580 260 {lab=VNSINK}
N 1580 200 1620 200 {lab=VNSINK}
N 1620 290 1620 420 {lab=VSS}
N 1620 200 2120 200 {lab=VNSINK}
N 1620 260 1700 260 {lab=VSS}
N 1700 260 1700 320 {lab=VSS}
N 1620 320 1700 320 {lab=VSS}
N 1800 200 1800 230 {lab=VNSINK}
N 1760 200 1760 260 {lab=VNSINK}
N 1800 290 1800 420 {lab=VSS}
N 1800 260 1880 260 {lab=VSS}
N 1880 260 1880 320 {lab=VSS}
N 1800 320 1880 320 {lab=VSS}
N 2000 200 2000 230 {lab=VNSINK}
N 2000 290 2000 420 {lab=VSS}
N 580 -120 580 -50 {lab=VDD}
N 460 -20 540 -20 {lab=VSS}
N 460 -20 460 420 {lab=VSS}
N 580 -20 700 -20 {lab=VDD}
N 580 10 580 70 {lab=SBUF}
N 580 100 700 100 {lab=VDD}
N 700 -120 700 100 {lab=VDD}
N 580 130 580 290 {lab=VBBUF}
N 580 350 580 420 {lab=VSS}
N 460 320 580 320 {lab=VSS}
N 580 150 760 150 {lab=VBBUF}
N 760 150 760 160 {lab=VBBUF}
N 760 150 1360 150 {lab=VBBUF}
N 760 220 760 250 {lab=VBSF}
N 760 310 760 330 {lab=NGV}
N 760 390 760 420 {lab=VSS}
N 620 320 760 320 {lab=NGV}
N 720 190 740 190 {lab=VSS}
N 720 190 720 420 {lab=VSS}
N 720 280 740 280 {lab=VSS}
N 720 360 740 360 {lab=VSS}
N 760 235 1080 235 {lab=VBSF}
N 1000 235 1000 260 {lab=VBSF}
N 1000 320 1000 420 {lab=VSS}
N 1240 150 1240 170 {lab=VBBUF}
N 1240 230 1240 420 {lab=VSS}
N 20 -120 20 -50 {lab=VDD}
N -100 -20 -20 -20 {lab=VSS}
N -100 -20 -100 420 {lab=VSS}
N 20 -20 140 -20 {lab=VDD}
N 20 10 20 70 {lab=STAIL}
N 20 100 140 100 {lab=VDD}
N 140 -120 140 100 {lab=VDD}
N 20 130 20 230 {lab=VTAIL}
N -20 200 -20 260 {lab=VTAIL}
N -20 200 20 200 {lab=VTAIL}
N 20 290 20 420 {lab=VSS}
N 20 260 140 260 {lab=VSS}
N 140 260 140 420 {lab=VSS}
N 20 180 320 180 {lab=VTAIL}
N 240 180 240 230 {lab=VTAIL}
N 240 290 240 420 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1180 0 0 {name=MP1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1180 0 0 {name=MP2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1300 0 0 {name=MWC1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1300 0 0 {name=MWC2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1020 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -1020 0 1 {name=MN2 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 -920 0 0 {name=RS W=1 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1180 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1020 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1020 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -540 0 0 {name=MPB L=2 W=240 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -540 0 0 {name=MPT2 L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -540 0 0 {name=MPT1 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -540 0 0 {name=MPT0 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -660 0 0 {name=MWB L=0.15 W=112 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -660 0 0 {name=MW2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -660 0 0 {name=MW1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -660 0 0 {name=MW0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -540 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -380 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -540 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1180 0 0 {name=MPC L=2 W=68 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1300 0 0 {name=MWCAS L=0.15 W=34 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1020 0 0 {name=MC2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1220 -920 0 0 {name=RX W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -1020 0 0 {name=CCAS model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPN L=2 W=58 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -20 0 0 {name=MWNS L=0.15 W=29 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MK1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 260 0 0 {name=MK2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 260 0 0 {name=CNS model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MPV L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -20 0 0 {name=MWBUF L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 1 {name=MV L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 190 0 0 {name=R1 W=0.35 L=38.06 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 280 0 0 {name=R2 W=0.35 L=137.74 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 360 0 0 {name=R3 W=0.35 L=204.54 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 290 0 0 {name=CSF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=CBUF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPT L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MWTAIL L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MT L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 260 0 0 {name=CTAIL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {iopin.sym} -80 -460 0 1 {name=p1 lab=TRIM2}
C {iopin.sym} 280 -460 0 1 {name=p2 lab=TRIM1}
C {iopin.sym} 640 -460 0 1 {name=p3 lab=TRIM0}
C {iopin.sym} 2060 -460 0 0 {name=p4 lab=IBN}
C {iopin.sym} 1560 -1100 0 0 {name=p5 lab=VCAS}
C {iopin.sym} 1080 235 0 0 {name=p6 lab=VBSF}
C {iopin.sym} 1360 150 0 0 {name=p7 lab=VBBUF}
C {iopin.sym} 2120 200 0 0 {name=p8 lab=VNSINK}
C {iopin.sym} 320 180 0 0 {name=p9 lab=VTAIL}
C {iopin.sym} -200 -1480 0 1 {name=p10 lab=VDD}
C {iopin.sym} -240 420 0 1 {name=p11 lab=VSS}
C {lab_wire.sym} 20 -1240 0 0 {name=l1 sig_type=std_logic lab=SC1}
C {lab_wire.sym} 320 -1240 0 0 {name=l2 sig_type=std_logic lab=SC2}
C {lab_wire.sym} 20 -1070 0 0 {name=l3 sig_type=std_logic lab=VPG}
C {lab_wire.sym} 320 -1120 0 0 {name=l4 sig_type=std_logic lab=VNG}
C {lab_wire.sym} 20 -970 0 0 {name=l5 sig_type=std_logic lab=NRS}
C {lab_wire.sym} 620 -1130 0 0 {name=l6 sig_type=std_logic lab=NST}
C {lab_pin.sym} 900 -1100 0 1 {name=l7 sig_type=std_logic lab=VPG}
C {lab_wire.sym} 1220 -1240 0 0 {name=l8 sig_type=std_logic lab=SCAS}
C {lab_pin.sym} 1180 -1180 0 0 {name=l9 sig_type=std_logic lab=VPG}
C {lab_wire.sym} 1220 -970 0 0 {name=l10 sig_type=std_logic lab=NX}
C {lab_pin.sym} 60 -460 0 1 {name=l11 sig_type=std_logic lab=TRIM2B}
C {lab_pin.sym} 420 -460 0 1 {name=l12 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 780 -460 0 1 {name=l13 sig_type=std_logic lab=TRIM0B}
C {lab_wire.sym} 1020 -600 0 0 {name=l14 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 -540 0 0 {name=l15 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1260 -660 0 0 {name=l16 sig_type=std_logic lab=TRIM2B}
C {lab_wire.sym} 1300 -600 0 0 {name=l17 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1260 -540 0 0 {name=l18 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1540 -660 0 0 {name=l19 sig_type=std_logic lab=TRIM1B}
C {lab_wire.sym} 1580 -600 0 0 {name=l20 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1540 -540 0 0 {name=l21 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1820 -660 0 0 {name=l22 sig_type=std_logic lab=TRIM0B}
C {lab_wire.sym} 1860 -600 0 0 {name=l23 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1820 -540 0 0 {name=l24 sig_type=std_logic lab=VPG}
C {lab_wire.sym} 1620 40 0 0 {name=l25 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 1580 100 0 0 {name=l26 sig_type=std_logic lab=VPG}
C {lab_wire.sym} 580 40 0 0 {name=l27 sig_type=std_logic lab=SBUF}
C {lab_pin.sym} 540 100 0 0 {name=l28 sig_type=std_logic lab=VPG}
C {lab_wire.sym} 700 320 0 0 {name=l29 sig_type=std_logic lab=NGV}
C {lab_wire.sym} 20 40 0 0 {name=l30 sig_type=std_logic lab=STAIL}
C {lab_pin.sym} -20 100 0 0 {name=l31 sig_type=std_logic lab=VPG}
