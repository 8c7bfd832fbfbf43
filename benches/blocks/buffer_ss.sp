lna_buffer at ss, -40 C, 1.71 V with the mirrored currents halved: DC levels and gain into 50 ohm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/lna_buffer.spice

* bin the kit's models on W/nf, as signoff's ngbehavior=hsa does
.option wnflag=1
.temp -40

* supply and bias
Vdd vdd 0 1.71
Vbbuf vbbuf 0 1.45
* 25 uA stands for the halved bias current at ss_cold
Iref vdd vnsink 25u
Xref vnsink vnsink 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* OUT1 stands for the stack output, 1.5 kohm at VDD/2
Vsrc src 0 dc 0.855 ac 1
Rsrc src out1 1.5k

Vdrain vdd vddbuf 0
Xbuf out1 rfout vbbuf vnsink vddbuf 0 0 lna_buffer

* pad, off-chip coupling capacitor and 50 ohm
Cpad rfout 0 100f
Cout rfout load 100p
Rload load 0 50

.control
set num_threads=1
save v(out1) v(rfout) v(load) v(xbuf.gate) v(vnsink) i(Vdrain) i(Vsrc)
tran 2n 2u
meas tran out1_dc find v(out1) at=2u
meas tran gate_dc find v(xbuf.gate) at=2u
meas tran rfout_dc find v(rfout) at=2u
meas tran vnsink_dc find v(vnsink) at=2u
meas tran idd find i(Vdrain) at=2u

ac lin 3 3.1e9 4.9e9
let gain = v(load) / v(out1)
let gain_db = db(gain)
let yin = -i(Vsrc) / v(out1)
let cin = imag(yin) / (2 * pi * frequency)
print gain_db cin

ac dec 40 10e3 1e9
let hp_db = db(v(xbuf.gate) / v(out1))
meas ac hp_ref find hp_db at=100e6
let hp_level = hp_ref - 3.0103
meas ac hp_corner when hp_db=$&hp_level cross=1
.endc
.end
