* anthem-reuse S-parameters, stability and noise figure on the package model
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8
.param lground=0.5n lsupply=1n rpin=50m

* the board's supply is ideal; TRIM = 100 (code 4) is strapped to the core's rails
Vdd SUPPLY 0 {vdd}
Xdut RFIN RFOUT VDD VSS VDD VSS VSS VDDB VSSB lna_top

* three ground pins on the core's ground, one on the buffer's. ngspice folds case, so the pins'
* own nodes must not be the rails' names in lower case.
Lvss1 VSS pin_vss1 {lground}
Rvss1 pin_vss1 0 {rpin}
Lvss2 VSS pin_vss2 {lground}
Rvss2 pin_vss2 0 {rpin}
Lvss3 VSS pin_vss3 {lground}
Rvss3 pin_vss3 0 {rpin}
Lvssb VSSB pin_vssb {lground}
Rvssb pin_vssb 0 {rpin}

* one supply pin for each rail
Lvdd VDD pin_vdd {lsupply}
Rvdd pin_vdd SUPPLY {rpin}
Lvddb VDDB pin_vddb {lsupply}
Rvddb pin_vddb SUPPLY {rpin}

* port 1 on the board's ground, its pad on the core's ground
Vs1 s1 0 dc 0 ac 1
R1 s1 p1 50 noisy=0
Cac1 p1 RFIN 100p
Cpad1 RFIN VSS 100f

* port 2 on the board's ground, its pad on the buffer's ground
Vs2 s2 0 dc 0 ac 0
R2 s2 p2 50 noisy=0
Cac2 p2 RFOUT 100p
Cpad2 RFOUT VSSB 100f

.control
set num_threads=1
* 10 MHz steps to 20 GHz, so that the band edges are grid points and the rows' top at 10 GHz is
* not the top of the sweep
ac lin 1991 0.1G 20G
write sp_port1.raw v(p1) v(p2)

alter vs1 ac = 0
alter vs2 ac = 1
ac lin 1991 0.1G 20G
write sp_port2.raw v(p1) v(p2)

alter vs2 ac = 0
alter vs1 ac = 1
noise v(p2) vs1 lin 37 3.1G 4.9G
setplot previous
write sp_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
