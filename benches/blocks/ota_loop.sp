lna_ota replica loop with a stand-in replica, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* bin multi-finger devices by their finger width, as signoff's runs do
.option wnflag=1
.include ../../build/lna_bias.spice
.include ../../build/lna_ota.spice
.param vdd=1.8
.temp 27

VDD vdd 0 pwl(0 0 1u {vdd})
VT2 trim2 0 pwl(0 0 1u {vdd})
VT1 trim1 0 0
VT0 trim0 0 0
Vota vdd vdda 0
XB trim2 trim1 trim0 ibn vcas vbsf vbbuf vnsink vtail vdd 0 lna_bias
XM1D ibn ibn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
CCAS vcas 0 0.5p
XO vrep vbp vtail vdda 0 lna_ota

* loop break at the M3r gate, shorted for the transient
LBRK vbp gate 1p
CBRK gate inj 1a
VINJ inj 0 dc 0 ac 1

* VBP loads: GP branch and a copy of the M3r gate on the OTA side
RGP vbp gp 20k
CGP gp 0 0.5p
CM3G vbp vdd 35f

* stand-in replica, one eighth of M1, M2, M3
VBN vbn 0 0.84
XM3R vrep gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM2R vrep vcas nm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM1R nm vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
CREP vrep 0 30f

.control
set num_threads=1
save v(vrep) v(vbp) v(gate) v(vdd) v(nm) i(vota) v(xo.nt) v(xo.na) v(xo.vref) @m.xm3r.msky130_fd_pr__pfet_01v8[id]
tran 5n 30u uic
let offset = v(vrep) - v(vdd)/2
meas tran vrep_final avg v(vrep) from=28u to=30u
meas tran offset_mv avg offset from=28u to=30u
meas tran vbp_final avg v(vbp) from=28u to=30u
meas tran vm1_drain avg v(nm) from=28u to=30u
meas tran vtail_node avg v(xo.nt) from=28u to=30u
meas tran vmirror avg v(xo.na) from=28u to=30u
meas tran iota avg i(vota) from=28u to=30u
let err = abs(offset)
meas tran t_settle when err=0.01 cross=last
print vrep_final offset_mv vbp_final vm1_drain vtail_node vmirror iota t_settle

* open the loop at AC: huge L and C, flat supply
alter @vdd[pwl] = [ 0 1.8 1e-6 1.8 ]
alter @vt2[pwl] = [ 0 1.8 1e-6 1.8 ]
alter lbrk = 1e6
alter cbrk = 1
op
print v(vrep) v(vbp) v(gate) @m.xm3r.msky130_fd_pr__pfet_01v8[id]
ac dec 40 1k 20g
let loop = -v(vbp)/v(gate)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let aota_db = db(v(vbp)/v(vrep))
let arep_db = db(v(vrep)/v(gate))
meas ac a0_db find loop_db at=1k
meas ac aota_db find aota_db at=1k
meas ac arep_db find arep_db at=1k
meas ac f_unity when loop_db=0 cross=1
meas ac ph_unity find loop_ph at=f_unity
let pm = 180 + ph_unity
print a0_db aota_db arep_db f_unity pm

* again with the replica at its full 0.88 mA
alter vbn dc=0.9
op
print @m.xm3r.msky130_fd_pr__pfet_01v8[id] v(vbp) v(vrep)
ac dec 40 1k 20g
let loop = -v(vbp)/v(gate)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let aota_db = db(v(vbp)/v(vrep))
let arep_db = db(v(vrep)/v(gate))
meas ac a0_db find loop_db at=1k
meas ac aota_db find aota_db at=1k
meas ac arep_db find arep_db at=1k
meas ac f_unity when loop_db=0 cross=1
meas ac ph_unity find loop_ph at=f_unity
let pm = 180 + ph_unity
print a0_db aota_db arep_db f_unity pm
.endc
.end
