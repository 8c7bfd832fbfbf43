* anthem-reuse lna_replica alone: its current at VDD/2 against one eighth of the stack's
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lna_replica.spice
.param vdd=1.8
.csparam vdd={vdd}

* bias as the LNA sets it: M1D's diode for VBN, a PMOS diode at the replica's current for VBP
Vdd VDD 0 {vdd}
Ibn VDD VBN 221u
XMD VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=6.58 ps=9.87
Ibp VBP 0 0.88m
XMP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=20.64 ps=25.8
Vcas VCAS 0 1.1

* the replica, its output held at VDD/2, and each branch fed from its own source
Vrep VREP 0 {vdd/2}
Vrdd VDD VDDR 0
Vrss VSSR 0 0
Xrep VREP VBN VCAS VBP VDDR VSSR lna_replica

* the stack, its output held at VDD/2 too, written finger by finger as extraction gives it:
* the kit scales its corner threshold shift with each instance's width
.subckt eighth OUT VBP VCAS VBN VDD VSS
XP0 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XP1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XP2 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XP3 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XP4 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XP5 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XP6 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XP7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC0 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC1 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC2 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC3 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC4 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC5 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC6 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XC7 OUT VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN0 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN1 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN2 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN3 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN4 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN5 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN6 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
XN7 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
.ends eighth
Vout OUT 0 {vdd/2}
Vsdd VDD VDDS 0
Vsss VSSS 0 0
XS0 OUT VBP VCAS VBN VDDS VSSS eighth
XS1 OUT VBP VCAS VBN VDDS VSSS eighth
XS2 OUT VBP VCAS VBN VDDS VSSS eighth
XS3 OUT VBP VCAS VBN VDDS VSSS eighth
XS4 OUT VBP VCAS VBN VDDS VSSS eighth
XS5 OUT VBP VCAS VBN VDDS VSSS eighth
XS6 OUT VBP VCAS VBN VDDS VSSS eighth
XS7 OUT VBP VCAS VBN VDDS VSSS eighth

.control
set num_threads=1
op
let nmos_error = (8*i(vrss)/i(vsss) - 1)*100
let pmos_error = (8*i(vrdd)/i(vsdd) - 1)*100
let worst = abs(nmos_error)
if abs(pmos_error) > worst
  let worst = abs(pmos_error)
end
let replica_ma = -i(vrss)*1e3
echo "replica_ma = $&replica_ma"
echo "nmos_error_pct = $&nmos_error"
echo "pmos_error_pct = $&pmos_error"
echo "ratio_error_pct = $&worst"
.endc
.end
