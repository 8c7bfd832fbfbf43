* anthem-reuse on the package model with 150 pH and 0.3 ohm of route from every pin to its leaf
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8 lowgain=0
.param lground=0.5n lsupply=1n rpin=50m lroute=150p rroute=0.3

Vground board_gnd 0 0
Vdd board_vdd 0 {vdd}

.include package_board.inc
.end
