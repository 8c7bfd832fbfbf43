lna_feedback at tt: DC levels, gain from OUT1 to GN, input capacitance, high-pass corners
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/lna_feedback.spice

* bin the kit's models on W/nf, as signoff's ngbehavior=hsa does
.option wnflag=1
.temp 27

* supply and bias
Vdd vdd 0 1.8
Vbsf vbsf 0 1.30
Iref vdd vnsink 50u
Xref vnsink vnsink 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* OUT1 stands for the stack output, 1.5 kohm at 0.9 V
Vsrc src 0 dc 0.9 ac 1
Rsrc src out1 1.5k

Vdrain vdd vddfb 0
Xfb out1 gn vbsf vnsink vddfb 0 0 lna_feedback

* M1's gate and its 20 kohm bias resistor to VBN
Cgn gn 0 0.35p
Rbn gn vbn 20k
Vbn vbn 0 0.85

.control
set num_threads=1
save v(out1) v(gn) v(xfb.gate) v(xfb.source) v(xfb.fb) v(vnsink) i(Vdrain) i(Vsrc)
tran 5n 10u
meas tran out1_dc find v(out1) at=10u
meas tran gate_dc find v(xfb.gate) at=10u
meas tran source_dc find v(xfb.source) at=10u
meas tran fb_dc find v(xfb.fb) at=10u
meas tran gn_dc find v(gn) at=10u
meas tran vnsink_dc find v(vnsink) at=10u
meas tran idd find i(Vdrain) at=10u

ac lin 3 3.1e9 4.9e9
let gain_db = db(v(gn) / v(out1))
let follower_db = db(v(xfb.source) / v(out1))
let yin = -i(Vsrc) / v(out1)
let cin = imag(yin) / (2 * pi * frequency)
print gain_db follower_db cin

* corners: Cs with RG at the SF1 gate, Cfb with the 20 kohm at GN
ac dec 40 10e3 1e9
let gate_db = db(v(xfb.gate) / v(out1))
let gn_db = db(v(gn) / v(xfb.fb))
let loop_db = db(v(gn) / v(out1))
meas ac gate_ref find gate_db at=100e6
meas ac gn_ref find gn_db at=100e6
let gate_level = gate_ref - 3.0103
let gn_level = gn_ref - 3.0103
meas ac gate_corner when gate_db=$&gate_level cross=1
meas ac gn_corner when gn_db=$&gn_level cross=1
meas ac gain_at_100meg find loop_db at=100e6
.endc
.end
