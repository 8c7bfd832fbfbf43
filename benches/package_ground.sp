* anthem-reuse on the package model with 150 pH more ground, common to every ground pin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8 lowgain=0
.param lground=0.5n lsupply=1n rpin=50m lroute=0 rroute=0

* the ground pins meet on the board and reach the ports' ground through one more inductance
Lcommon board_gnd 0 150p
Vdd board_vdd 0 {vdd}

.include package_board.inc
.end
