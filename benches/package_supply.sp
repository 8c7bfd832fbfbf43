* anthem-reuse on the package model with both supply pins on one shared board trace
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8 lowgain=0
.param lground=0.5n lsupply=1n rpin=50m lroute=0 rroute=0

* VDD's and VDDB's pins meet on the board and reach the ideal supply through 1 nH and 0.1 ohm
Vground board_gnd 0 0
Vdd supply 0 {vdd}
Ltrace supply trace 1n
Rtrace trace board_vdd 0.1

.include package_board.inc
.end
