* The package model between the IP and the board: every ground pin lands on board_gnd and every
* supply pin on board_vdd, which each bench ties to the ideal supply and the ports' ground.
* lroute and rroute are the chip-side routes from each pin to its leaf.

* TRIM = 100 (code 4) is strapped to the core's rails, and LOWGAIN to VSS or to VDD by the
* deck's lowgain (0 for the high setting, 1 for the low)
Xdut RFIN RFOUT VDD VSS VDD VSS VSS VDDB VSSB LOWGAIN lna_top
Vlowgain LOWGAIN VSS {lowgain*vdd}

* three ground pins on the core's ground, one on the buffer's. ngspice folds case, so the pins'
* own nodes must not be the rails' names in lower case.
Lvss1 VSS pin_vss1 {lground+lroute}
Rvss1 pin_vss1 board_gnd {rpin+rroute}
Lvss2 VSS pin_vss2 {lground+lroute}
Rvss2 pin_vss2 board_gnd {rpin+rroute}
Lvss3 VSS pin_vss3 {lground+lroute}
Rvss3 pin_vss3 board_gnd {rpin+rroute}
Lvssb VSSB pin_vssb {lground+lroute}
Rvssb pin_vssb board_gnd {rpin+rroute}

* one supply pin for each rail
Lvdd VDD pin_vdd {lsupply+lroute}
Rvdd pin_vdd board_vdd {rpin+rroute}
Lvddb VDDB pin_vddb {lsupply+lroute}
Rvddb pin_vddb board_vdd {rpin+rroute}

* port 1 on the ports' ground, its pad on the core's ground
Vs1 s1 0 dc 0 ac 1
R1 s1 p1 50 noisy=0
Cac1 p1 RFIN 100p
Cpad1 RFIN VSS 100f

* port 2 on the ports' ground, its pad on the buffer's ground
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
