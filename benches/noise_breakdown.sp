* anthem-reuse noise breakdown: each element's share of the output noise at 4.9 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8

Vdd VDD 0 {vdd}
* TRIM = 100, code 4
Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 lna_top

* the sparam bench's ports, port 1 driven
Vs1 s1 0 dc 0 ac 1
R1 s1 p1 50 noisy=0
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f
Vs2 s2 0 dc 0 ac 0
R2 s2 p2 50 noisy=0
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

.control
* a summary point makes ngspice keep every element's own output noise density
noise v(p2) vs1 lin 2 4.9G 4.91G 1
setplot previous
write breakdown.raw all
.endc
.end
