lna_buffer at ss, -40 C, 1.71 V with the mirrored currents halved: fundamental into 50 ohm at 4 GHz against drive level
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

* OUT1 through 1.5 kohm, the tone starts after 1 ns
Vsrc src 0 dc 0.855 sin(0.855 0.1 4e9 1n 0)
Rsrc src out1 1.5k

Xbuf out1 rfout vbbuf vnsink vdd 0 0 lna_buffer

* pad, off-chip coupling capacitor and 50 ohm
Cpad rfout 0 100f
Cout rfout load 100p
Rload load 0 50

.control
set num_threads=1
save v(out1) v(load)
* OUT1 sees about a third of the source amplitude at 4 GHz
let amps = vector(8)
let amps[0] = 0.1
let amps[1] = 0.3
let amps[2] = 0.6
let amps[3] = 0.9
let amps[4] = 1.2
let amps[5] = 1.5
let amps[6] = 1.8
let amps[7] = 2.4
let k = 0
while k < 8
  let a = amps[k]
  alter @Vsrc[sin] = [ 0.855 $&a 4e9 1n 0 ]
  tran 2p 6n 4n
  linearize v(out1) v(load)
  let wt = 2 * pi * 4e9 * time
  let in_c = 2 * mean((v(out1) - 0.855) * cos(wt))
  let in_s = 2 * mean((v(out1) - 0.855) * sin(wt))
  let out_c = 2 * mean(v(load) * cos(wt))
  let out_s = 2 * mean(v(load) * sin(wt))
  let in_amp = sqrt(in_c^2 + in_s^2)
  let out_amp = sqrt(out_c^2 + out_s^2)
  let gain_db = db(out_amp / in_amp)
  echo "source $&a  out1 $&in_amp  load $&out_amp  gain_db $&gain_db"
  let k = k + 1
end
.endc
.end
