* anthem-reuse change of gain setting: LOWGAIN up and down with 1 ns edges, a 4 GHz tone at -30 dBm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8
.param tup=8u tdown=13u tend=18u tone=4G emf=0.02
.csparam vdd={vdd} tup={tup} tdown={tdown} tend={tend} tone={tone} emf={emf}

Vdd VDD 0 pwl(0 0 1u {vdd})
Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 LOWGAIN lna_top
Vlowgain LOWGAIN 0 pwl(0 0 {tup} 0 {tup+1n} {vdd} {tdown} {vdd} {tdown+1n} 0)

* The tone is on only in five windows of 4.2 ns, so that the step can grow between them: before
* the up edge, ending just before 2 us after each edge, and at the end of each setting. The
* windows open on the tone's own zero crossings, and the pulses below tick every 10 ps in them.
.param w1={tup-50n} w2={tup+2u-10n} w3={tdown-50n} w4={tdown+2u-10n} w5={tend-50n} wl=4.2n
.csparam w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} wl={wl}
Vgate gate 0 pwl(0 0 {w1} 0 {w1+1p} 1 {w1+wl} 1 {w1+wl+1p} 0
+ {w2} 0 {w2+1p} 1 {w2+wl} 1 {w2+wl+1p} 0 {w3} 0 {w3+1p} 1 {w3+wl} 1 {w3+wl+1p} 0
+ {w4} 0 {w4+1p} 1 {w4+wl} 1 {w4+wl+1p} 0 {w5} 0 {w5+1p} 1 {w5+wl} 1 {w5+wl+1p} 0)
Rgate gate 0 1k
Vtick1 tick1 0 pulse(0 1 {w1} 10p 10p 10p 40p 105)
Vtick2 tick2 0 pulse(0 1 {w2} 10p 10p 10p 40p 105)
Vtick3 tick3 0 pulse(0 1 {w3} 10p 10p 10p 40p 105)
Vtick4 tick4 0 pulse(0 1 {w4} 10p 10p 10p 40p 105)
Vtick5 tick5 0 pulse(0 1 {w5} 10p 10p 10p 40p 105)
Rtick1 tick1 0 1k
Rtick2 tick2 0 1k
Rtick3 tick3 0 1k
Rtick4 tick4 0 1k
Rtick5 tick5 0 1k

* 0.02 V of EMF behind 50 ohm is -30 dBm available
Bs1 s1 0 v = {emf}*sin(2*pi*{tone}*time)*v(gate)
R1 s1 p1 50
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f

R2 p2 0 50
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

.control
set num_threads=1
save v(p2) v(xdut.xcore.out1) i(vdd)
let start = tup - 1.2e-6
tran 10n $&tend $&start 10n

let omega = 2*pi*tone
let in_phase = v(p2)*cos(omega*time)
let quadrature = v(p2)*sin(omega*time)

* each window: six cycles to settle, ten measured
let opens = vector(5)
let opens[0] = w1
let opens[1] = w2
let opens[2] = w3
let opens[3] = w4
let opens[4] = w5
let gains = vector(5)
let k = 0
while k < 5
  let from = opens[k] + 6/tone
  let to = from + 10/tone
  meas tran ci integ in_phase from=$&from to=$&to
  meas tran cq integ quadrature from=$&from to=$&to
  let gains[k] = 20*log10(4*sqrt(ci^2 + cq^2)/(to - from)/emf)
  let k = k + 1
end
let gain_high = gains[0]
let gain_low = gains[2]
let gain_up_error = gains[1] - gains[2]
let gain_down_error = gains[3] - gains[4]
echo "gain_high_db = $&gain_high"
echo "gain_low_db = $&gain_low"
echo "gain_up_error_db = $&gain_up_error"
echo "gain_down_error_db = $&gain_down_error"

* OUT1 from 2 us after each edge to the end of that setting, against its level before the up edge.
* The tone swings OUT1 inside the windows, so there its mean over the measured cycles counts.
let before_from = tup - 1e-6
let before_to = w1 - 10e-9
meas tran out1_level avg v(xdut.xcore.out1) from=$&before_from to=$&before_to
let deviation = abs(v(xdut.xcore.out1) - out1_level)
let up_from = tup + 2e-6
let up_to = w3 - 2e-9
meas tran up_quiet max deviation from=$&up_from to=$&up_to
let down_from = tdown + 2e-6
let down_to = w5 - 2e-9
meas tran down_quiet max deviation from=$&down_from to=$&down_to
let means = vector(4)
let opened = vector(4)
let opened[0] = w2
let opened[1] = w3
let opened[2] = w4
let opened[3] = w5
let k = 0
while k < 4
  let from = opened[k] + 6/tone
  let to = from + 10/tone
  meas tran window_mean avg v(xdut.xcore.out1) from=$&from to=$&to
  let means[k] = abs(window_mean - out1_level)
  let k = k + 1
end
let out1_up_mv = max(up_quiet, max(means[0], means[1]))*1e3
let out1_down_mv = max(down_quiet, max(means[2], means[3]))*1e3
echo "out1_level_v = $&out1_level"
echo "out1_up_mv = $&out1_up_mv"
echo "out1_down_mv = $&out1_down_mv"

* supply power over a stretch without the tone at the end of each setting
let low_from = tdown - 1e-6
let low_to = w3 - 10e-9
meas tran supply_low avg i(vdd) from=$&low_from to=$&low_to
let high_from = tend - 1e-6
let high_to = w5 - 10e-9
meas tran supply_high avg i(vdd) from=$&high_from to=$&high_to
let power_high = -supply_high*vdd*1e3
let power_low = -supply_low*vdd*1e3
let power_step = power_low - power_high
echo "power_high_mw = $&power_high"
echo "power_low_mw = $&power_low"
echo "power_step_mw = $&power_step"
.endc
.end
