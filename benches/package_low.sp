* anthem-reuse on the package model in the low gain setting
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8 lowgain=1
.param lground=0.5n lsupply=1n rpin=50m lroute=0 rroute=0

* the pins land on the board's ground and its ideal supply
Vground board_gnd 0 0
Vdd board_vdd 0 {vdd}

.include package_board.inc
.end
