* anthem-reuse whole-IP function: power-up, then a 4 GHz tone at -30 dBm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8
.param ton=6u tone=4G emf=0.02
.csparam ton={ton} tone={tone} emf={emf}

Vdd VDD 0 pwl(0 0 1u {vdd})
Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 lna_top

* 0.02 V of EMF behind 50 ohm is -30 dBm available
Vs1 s1 0 dc 0 sin(0 {emf} {tone} {ton})
R1 s1 p1 50
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f

R2 p2 0 50
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

* The step stays coarse through power-up. From ton on, the edges of this pulse, which
* drives nothing but its resistor, are breakpoints every 10 ps: 25 points a cycle.
Vtick tick 0 pulse(0 1 {ton} 10p 10p 10p 40p)
Rtick tick 0 1k

.control
save v(p2)

* six cycles to settle, then ten measured
let from = ton + 6/tone
let to = from + 10/tone
let stop = to + 0.1e-9
let start = ton - 1e-9
* TMAX is given, because its default of (tstop - tstart)/50 would hold the power-up to 0.1 ns
tran 10n $&stop $&start 10n

let omega = 2*pi*tone
let in_phase = v(p2)*cos(omega*time)
let quadrature = v(p2)*sin(omega*time)
meas tran ci integ in_phase from=$&from to=$&to
meas tran cq integ quadrature from=$&from to=$&to
let amplitude = 2*sqrt(ci^2 + cq^2)/(to - from)
let gain = 20*log10(2*amplitude/emf)
echo "gain_db = $&gain"
.endc
.end
