lna_ota replica offset under mismatch, tt, seeded samples
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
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
save v(vrep) v(vdd)
let offsets = vector(20)
let run = 0
while run < 20
  setseed $&run
  reset
  tran 5n 6u uic
  meas tran vrep_end avg v(vrep) from=5u to=6u
  let offsets[run] = (vrep_end - 0.9) * 1000
  let off_mv = offsets[run]
  echo sample $&run offset_mv $&off_mv
  destroy all
  let run = run + 1
end
let mean_mv = mean(offsets)
let sigma_mv = sqrt(mean((offsets - mean_mv)^2))
let three_sigma_mv = abs(mean_mv) + 3 * sigma_mv
print mean_mv sigma_mv three_sigma_mv
.endc
.end
