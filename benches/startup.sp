* anthem-reuse start-up from a supply ramp, supply power and bias current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8
.csparam vdd={vdd}

* a real ramp: 0 to vdd in 1 us, so VDD passes 90 % at 0.9 us
Vdd VDD 0 pwl(0 0 1u {vdd})
Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 lna_top

R1 p1 0 50
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f
R2 p2 0 50
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

.control
save v(xdut.xcore.out1) i(vdd) @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]
tran 10n 20u
* the bias current is the sum of lna_bias's output legs, since the drawn M1D has no name
let ibias = @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]

meas tran out1_final avg v(xdut.xcore.out1) from=19u to=20u
let deviation = abs(v(xdut.xcore.out1) - out1_final)
meas tran last_out when deviation=0.02 cross=last
let settle = (last_out - 0.9e-6)*1e6
echo "settle_us = $&settle"

meas tran supply avg i(vdd) from=15u to=20u
let power = -supply*vdd*1e3
echo "power_mw = $&power"

meas tran bias avg ibias from=15u to=20u
let bias_ua = bias*1e6
echo "ibias_ua = $&bias_ua"
.endc
.end
