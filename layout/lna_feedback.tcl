source [file join [file dirname [info script]] lib.tcl]
file delete -force lna_feedback.mag
load lna_feedback -force

# via2 alone, on metal2 and metal3 pads
proc via2 {x y} {
    cut metal2 $x $y 0.52
    cut metal3 $x $y 0.52
    cut via2 $x $y 0.32
}

# An inverter from a single-finger nfet below and pfet above. The gates are joined on metal1
# across the gap between the two rings, the drains (left columns) on metal2, and each source is
# tied to its own ring.
proc inverter {n p} {
    set xd [column_x $n 0]
    set xs [column_x $n 1]
    set x [expr {($xd + $xs) / 2.0}]
    rect metal1 [expr {$x - 0.15}] [dict get $n ytop] [expr {$x + 0.15}] [dict get $p ybot]
    foreach d [list $n $p] {
        set yc [expr {([dict get $d ytop] + [dict get $d ybot]) / 2.0}]
        colvia $xd $yc
        rect metal1 [expr {$xs - 0.115}] [expr {$yc - 0.15}] [expr {$x + [dict get $d ringx]}] [expr {$yc + 0.15}]
    }
    set yn [expr {([dict get $n ytop] + [dict get $n ybot]) / 2.0}]
    set yp [expr {([dict get $p ytop] + [dict get $p ybot]) / 2.0}]
    rect metal2 [expr {$xd - 0.2}] [expr {$yn - 0.4}] [expr {$xd + 0.2}] [expr {$yp + 0.4}]
}

# Shunt, coupling and feedback capacitors, every top plate on OUT1 or FB. Nothing is drawn
# under Csh, because with MSH off every fF on X reaches OUT1 through Csh.
place sky130_fd_pr__cap_mim_m3_1 -20.65 28.4 -turn {clockwise 90} w 38.5 l 38.5
place sky130_fd_pr__cap_mim_m3_1 12.5 24.5 w 22.5 l 22.5 nx 1 ny 2
place sky130_fd_pr__cap_mim_m3_1 71.0 24.5 w 22.5 l 22.5 nx 1 ny 2

# Csh's own bottom-plate contact row comes off, because MSH's drain meets the plate on metal3
# and the row's metal3 would only add to X
erasebox metal4 -40.2 8.2 -1.1 9.75
erasebox via3 -40.2 8.2 -1.1 9.75
erasebox metal3 -40.2 8.2 -1.1 9.68

# OUT1 from Csh's top plate across to Cs
rect metal4 -1.8 20.5 1.0 28.5

# Gate resistor in one straight segment, which extracts at exactly l. Keep l on a 10 nm step,
# since an odd multiple of 5 nm extracted about 0.9 um long in the old high-poly snake.
place sky130_fd_pr__res_xhigh_po_0p35 28.35 24.5 l 37 viagl 80 viagr 80

# follower, CF and RF on its source side
set msf [mos nfet 43.0 41.5 5 0.15 12]
place sky130_fd_pr__cap_mim_m3_1 51.5 43.0 -turn sideways w 4.5 l 4.5
place sky130_fd_pr__res_high_po_2p85 51.5 37.6 -turn {clockwise 90} l 2.1 viagl 80 viagr 80

# sink, five rows of twelve fingers
set rows {33.0 28.6 24.2 19.8 15.4}
set sinks {}
foreach y $rows {lappend sinks [mos nfet 46.5 $y 2 1 12]}

# switches and the LOWGAIN decoder
set msh [mos nfet -3.0 4.9 7 0.15 4 1 _lvt]
set mrf [mos nfet 56.8 35.5 6 0.15 2]
set mni1 [mos nfet 31.4 32.13 1 0.15 1]
set mpi1 [mos pfet 31.4 37.195 2 0.15 1]
set mni2 [mos nfet 34.9 31.63 2 0.15 1]
set mpi2 [mos pfet 34.9 38.195 4 0.15 1]

# follower straps, drains on VDD and sources on SOURCE, two cuts a column
foreach {y parity} {43.0 0 40.0 1} {
    set cols [dict get $msf cols]
    for {set i $parity} {$i < [llength $cols]} {incr i 2} {
        cut metal1 [lindex $cols $i] $y 0.30 1.0
        cut via1 [lindex $cols $i] $y 0.26 0.84
    }
}
rect metal2 39.8 42.4 46.3 43.6
rect metal2 39.8 39.4 48.32 40.6
rect metal2 45.3 42.4 46.3 48.6

# GATE: follower gate across RG's top end to Cs's bottom plates
gate $msf 40.9
stack 40.9 [dict get $msf ytop] 4
stack 28.35 44.31 4
rect metal4 24.2 44.01 41.2 44.61

# VBSF from RG's bottom end down to the bottom edge
stack 28.35 4.7 3
rect metal3 28.15 0.5 28.55 4.96

# sink rows, VSS on the outer (even) columns and SOURCE on the odd ones
foreach y $rows d $sinks {
    set cols [dict get $d cols]
    rect metal2 38.19 [expr {$y - 0.75}] 54.81 [expr {$y - 0.25}]
    rect metal2 38.61 [expr {$y + 0.25}] 54.39 [expr {$y + 0.75}]
    for {set i 0} {$i < [llength $cols]} {incr i} {
        colvia [lindex $cols $i] [expr {$i % 2 ? $y + 0.5 : $y - 0.5}]
    }
    stack 38.19 [expr {$y - 0.5}] 3
    stack 54.81 [expr {$y - 0.5}] 2
    via2 47.92 [expr {$y + 0.5}]
    stack 39.405 [dict get $d ytop] 3
    stack 39.405 [dict get $d ybot] 3
}

# VSS and VNSINK spines to the bottom edge, SOURCE up to CF
rect metal3 37.69 0.5 38.69 32.76
rect metal3 39.205 0.5 39.605 [dict get [lindex $sinks 0] ytop]
rect metal3 47.52 15.6 48.32 45.45
via2 47.92 40.0

# RF between SOURCE and FB, FB on metal4 to CF and Cfb
stack 49.45 37.6 3
rect metal3 47.52 37.34 49.71 37.86
stack 53.55 37.6 4
rect metal4 53.3 37.3 53.8 41.3
rect metal4 54.0 41.5 59.7 44.5

# MRF beside RF, FB on the middle column and SOURCE on the outer ones from the top sink row
colvia [column_x $mrf 1] 37.6
rect metal2 53.4 37.3 57.0 37.9
colvias $mrf 33.5 {0 2} 0.44
rect metal2 54.2 33.25 57.45 33.75
rect metal2 56.1 33.15 57.5 33.85

# MSH under Csh: X from the two drain columns up into Csh's bottom plate, VSS on the other three
colvias $msh 7.0 {1 3} 0.44
rect metal2 -3.7 6.7 -2.3 7.3
stack -3.0 7.0 3 2
rect metal3 -3.3 6.7 -2.7 9.9
colvias $msh 3.0 {0 2 4} 0.44
colvia -4.53 2.5
colvia -1.47 2.5

# RX beside MSH, from X up into Csh's bottom plate to LGB along the bottom edge and up to the
# decoder
place sky130_fd_pr__res_xhigh_po_0p35 -16.0 5.0 -turn {clockwise 90} l 13.6 viagl 80 viagr 80
stack -7.89 5.0 3
rect metal3 -8.09 4.74 -7.69 9.9
stack -24.11 5.0 2
rect metal2 -24.31 0.0 -23.91 5.2
rect metal2 -24.31 0.0 32.8 0.4
stack 32.6 0.2 3 2
rect metal3 32.4 0.0 32.8 34.5
stack 32.6 34.3 3 2

# VSS along the bottom on metal1 and metal2, from MSH to the VSS spine
rect metal2 -4.8 1.7 38.69 3.3
rect metal1 -1.6 1.7 38.31 3.3
foreach x {37.95 38.43} {
    foreach y {2.1 2.9} {stack $x $y 3}
}

# decoder: LOWGAIN to LGB, then LGB to LG
inverter $mni1 $mpi1
inverter $mni2 $mpi2
rect metal3 29.7 0.5 30.1 34.3
stack 29.9 34.3 3
rect metal1 29.67 34.15 31.55 34.45
stack 33.9 34.3 2
rect metal1 33.67 34.15 35.05 34.45
rect metal2 30.98 34.14 34.13 34.46

# LG east on metal4 to MRF's gate, and down and west on metal3 and metal2 to MSH's gate. Both
# switches take LG on their bottom gate bars only, and the fingers carry it to the top bars.
stack 34.68 35.4 4 2
rect metal4 34.38 35.1 57.1 35.7
stack 56.8 [dict get $mrf ybot] 4
rect metal4 56.5 [dict get $mrf ybot] 57.1 35.7
stack 34.68 31.0 3 2
rect metal3 34.43 0.75 34.93 31.26
stack 34.68 0.95 3 2
stack -3.0 [dict get $msh ybot] 2
rect metal2 -3.3 0.75 34.94 1.15

# decoder supplies: pfet rings up to the follower's drain strap, nfet rings to the sink's ring
rect metal2 29.5 42.4 39.8 43.6
foreach d [list $mpi1 $mpi2] x {32.19 35.69} {
    set yc [expr {([dict get $d ytop] + [dict get $d ybot]) / 2.0}]
    colvia $x $yc
    rect metal2 [expr {$x - 0.2}] [expr {$yc - 0.4}] [expr {$x + 0.2}] 42.4
}
rect metal1 32.08 31.3 34.22 31.6
rect metal1 35.58 32.0 38.31 32.45

# guard rings to VSS: RG onto the bottom bus, the follower and MRF onto the sink's rings
rect metal1 28.975 1.7 29.205 4.2
rect metal1 38.08 33.0 38.31 40.65
rect metal1 38.08 40.35 39.665 40.65
rect metal1 54.695 34.3 54.925 35.725
rect metal1 54.3 35.495 54.925 35.725
rect metal1 54.7 32.4 55.865 33.0

# ports
pin OUT1 metal4 -41.6 16.5 -39.5 32.5
pin GN metal4 82.66 16.5 85.0 32.5
pin VBSF metal3 28.15 0.5 28.55 1.5
pin LOWGAIN metal3 29.7 0.5 30.1 1.5
pin VNSINK metal3 39.205 0.5 39.605 1.5
pin VSS metal3 37.69 0.5 38.69 1.5
pin VDD metal2 45.3 47.6 46.3 48.6

finish lna_feedback
