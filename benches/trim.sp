* anthem-reuse bias trim: the bias current at each of the eight codes, stepped up in one transient
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8

Vdd VDD 0 pwl(0 0 1u {vdd})
Xdut RFIN RFOUT VDD 0 TRIM2 TRIM1 TRIM0 VDD 0 0 lna_top

* code 0 through power-up to 6 us, then one code up every 3 us
Vtrim0 TRIM0 0 pulse(0 {vdd} 6u 10n 10n 2.99u 6u)
Vtrim1 TRIM1 0 pulse(0 {vdd} 9u 10n 10n 5.99u 12u)
Vtrim2 TRIM2 0 pulse(0 {vdd} 15u 10n 10n 11.99u 24u)

R1 p1 0 50
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f
R2 p2 0 50
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

.control
save @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]
tran 20n 27u
* the bias current is the sum of lna_bias's output legs, since the drawn M1D has no name
let ibias = @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]

* each code's last 0.5 us
meas tran code0 avg ibias from=5.5u to=6u
meas tran code1 avg ibias from=8.5u to=9u
meas tran code2 avg ibias from=11.5u to=12u
meas tran code3 avg ibias from=14.5u to=15u
meas tran code4 avg ibias from=17.5u to=18u
meas tran code5 avg ibias from=20.5u to=21u
meas tran code6 avg ibias from=23.5u to=24u
meas tran code7 avg ibias from=26.5u to=27u

let codes = vector(8)
let codes[0] = code0
let codes[1] = code1
let codes[2] = code2
let codes[3] = code3
let codes[4] = code4
let codes[5] = code5
let codes[6] = code6
let codes[7] = code7
let step = vector(7)
let least = 1e9
let index = 0
repeat 7
  let step[index] = (codes[index+1] - codes[index])/code4*100
  if step[index] < least
    let least = step[index]
  end
  let index = index + 1
end

let ua = code0*1e6
echo "ibias_code0_ua = $&ua"
let ua = code1*1e6
echo "ibias_code1_ua = $&ua"
let ua = code2*1e6
echo "ibias_code2_ua = $&ua"
let ua = code3*1e6
echo "ibias_code3_ua = $&ua"
let ua = code4*1e6
echo "ibias_code4_ua = $&ua"
let ua = code5*1e6
echo "ibias_code5_ua = $&ua"
let ua = code6*1e6
echo "ibias_code6_ua = $&ua"
let ua = code7*1e6
echo "ibias_code7_ua = $&ua"
echo "step_min_pct = $&least"
.endc
.end
