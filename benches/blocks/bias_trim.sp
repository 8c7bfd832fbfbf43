lna_bias IBN current at each trim code, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* bin multi-finger devices by their finger width, as signoff's runs do
.option wnflag=1
.include ../../build/lna_bias.spice
.param vdd=1.8 slot=5u
.temp 27

* code k is held from (k+1)*slot to (k+2)*slot
VDD vdd 0 pwl(0 0 1u {vdd})
VT0 trim0 0 pulse(0 {vdd} {2*slot} 1n 1n {slot-1n} {2*slot})
VT1 trim1 0 pulse(0 {vdd} {3*slot} 1n 1n {2*slot-1n} {4*slot})
VT2 trim2 0 pulse(0 {vdd} {5*slot} 1n 1n {4*slot-1n} {8*slot})
XB trim2 trim1 trim0 ibn vcas vbsf vbbuf vnsink vtail vdd 0 lna_bias

Vibn ibn ibnd 0
XM1D ibnd ibnd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
CCAS vcas 0 0.5p
CNS vnsink 0 1.4p

.control
set num_threads=1
save i(vibn) v(ibn)
tran 10n 45u uic
let slot = 5u
let code = 0
let ibias = vector(8)
while code < 8
  let t1 = (code + 2) * slot - 2u
  let t2 = (code + 2) * slot - 0.1u
  meas tran icode avg i(vibn) from=$&t1 to=$&t2
  let ibias[code] = icode
  let ibn_ua = icode * 1e6
  echo code $&code ibn_ua $&ibn_ua
  let code = code + 1
end
let nominal = ibias[4]
let steps = vector(7)
let k = 0
while k < 7
  let steps[k] = (ibias[k + 1] - ibias[k]) / nominal * 100
  let step_pct = steps[k]
  echo step $&k pct $&step_pct
  let k = k + 1
end
let least_step = vecmin(steps)
let largest_step = vecmax(steps)
print nominal least_step largest_step
.endc
.end
