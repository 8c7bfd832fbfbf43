* anthem-reuse S-parameters, stability and noise figure in the low gain setting
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8

Vdd VDD 0 {vdd}
* TRIM = 100, code 4, and LOWGAIN high
Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 LOWGAIN lna_top
Vlowgain LOWGAIN 0 {vdd}

* port 1: 50 ohm, off-chip coupling, pad
Vs1 s1 0 dc 0 ac 1
R1 s1 p1 50 noisy=0
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f

* port 2
Vs2 s2 0 dc 0 ac 0
R2 s2 p2 50 noisy=0
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

.control
set num_threads=1

ac lin 991 0.1G 10G
write sp_port1.raw v(p1) v(p2)

alter vs1 ac = 0
alter vs2 ac = 1
ac lin 991 0.1G 10G
write sp_port2.raw v(p1) v(p2)

alter vs2 ac = 0
alter vs1 ac = 1
noise v(p2) vs1 lin 37 3.1G 4.9G
setplot previous
write sp_noise.raw inoise_spectrum onoise_spectrum

* the high setting at 4 GHz alone, for the gain step
alter vlowgain dc = 0
ac lin 3 3.99G 4.01G
write sp_high_port1.raw v(p1) v(p2)
.endc
.end
