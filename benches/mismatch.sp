* anthem-reuse mismatch sample: bias current and the two mid-rail levels after power-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8
.csparam vdd={vdd}

* a power-up transient, not an operating point, which could settle the bias at zero current
Vdd VDD 0 pwl(0 0 1u {vdd})
Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 lna_top

R1 p1 0 50
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f
R2 p2 0 50
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

.control
save v(xdut.xcore.out1) v(xdut.vrep) @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]
tran 20n 10u
* the bias current is the sum of lna_bias's output legs, since the drawn M1D has no name
let ibias = @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]

meas tran bias avg ibias from=9u to=10u
meas tran vrep avg v(xdut.vrep) from=9u to=10u
meas tran out1 avg v(xdut.xcore.out1) from=9u to=10u
let bias_ua = bias*1e6
let replica_mv = (vrep - vdd/2)*1e3
let stack_mv = (out1 - vdd/2)*1e3
echo "ibias_ua = $&bias_ua"
echo "replica_offset_mv = $&replica_mv"
echo "stack_offset_mv = $&stack_mv"
.endc
.end
