lna_bias start-up from a 1 us supply ramp, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* bin multi-finger devices by their finger width, as signoff's runs do
.option wnflag=1
.include ../../build/lna_bias.spice
.param vdd=1.8
.temp 27

* supply ramp and code 4
VDD vdd 0 pwl(0 0 1u {vdd})
VT2 trim2 0 pwl(0 0 1u {vdd})
VT1 trim1 0 0
VT0 trim0 0 0
Vsupply vdd vddb 0
XB trim2 trim1 trim0 ibn vcas vbsf vbbuf vnsink vtail vddb 0 lna_bias

* M1D diode at IBN
Vibn ibn ibnd 0
XM1D ibnd ibnd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* gate loads: M2 with M2r, 260 sink units, follower gates, OTA tail
CCAS vcas 0 0.5p
CNS vnsink 0 1.4p
CSF vbsf 0 0.1p
CBUF vbbuf 0 0.1p
XTAIL nt vtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
VNT nt 0 0.3

.control
set num_threads=1
save i(vibn) i(vsupply) i(vnt) v(vcas) v(vbsf) v(vbbuf) v(vnsink) v(vtail) v(ibn) v(xb.nx) v(xb.vpg) v(xb.vng) v(xb.nst)
tran 2n 20u uic
let ibias = i(vibn)
let isup = i(vsupply)
meas tran ibn_final avg ibias from=18u to=20u
let err = abs(ibias/ibn_final - 1)
meas tran t_settle when err=0.01 cross=last
meas tran isup_final avg isup from=18u to=20u
meas tran itail avg i(vnt) from=18u to=20u
meas tran vcas avg v(vcas) from=18u to=20u
meas tran vdrain avg v(xb.nx) from=18u to=20u
meas tran vbsf avg v(vbsf) from=18u to=20u
meas tran vbbuf avg v(vbbuf) from=18u to=20u
meas tran vnsink avg v(vnsink) from=18u to=20u
meas tran vtail avg v(vtail) from=18u to=20u
meas tran v_ibn avg v(ibn) from=18u to=20u
meas tran vst avg v(xb.nst) from=18u to=20u
print ibn_final t_settle isup_final itail vcas vdrain vbsf vbbuf vnsink vtail v_ibn vst

* same bias from a plain operating point at full supply
alter @vdd[pwl] = [ 0 1.8 1e-6 1.8 ]
alter @vt2[pwl] = [ 0 1.8 1e-6 1.8 ]
op
print i(vibn)
print i(vsupply)
print v(vcas) v(vbsf) v(vbbuf) v(vnsink) v(vtail) v(xb.nst)
.endc
.end
