source [file join [file dirname [info script]] lib.tcl]
file delete -force lna_feedback.mag
load lna_feedback -force

# via2 alone, on metal2 and metal3 pads
proc via2 {x y} {
    cut metal2 $x $y 0.52
    cut metal3 $x $y 0.52
    cut via2 $x $y 0.32
}

# mcon along a resistor end, with metal1 over it
proc endcontact {x y1 y2} {
    rect metal1 [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] $y2
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
}

# coupling and feedback capacitors, bottom plates on OUT1 and GN at the outer edges
place sky130_fd_pr__cap_mim_m3_1 12.5 24.5 -turn sideways w 22.5 l 22.5 nx 1 ny 2
place sky130_fd_pr__cap_mim_m3_1 68.5 24.5 w 22.5 l 22.5 nx 1 ny 2

# Gate resistor in eleven segments, which Magic extracts as 11 l - 2.86 um (299.97 um). Keep l
# on a 10 nm step, since an odd multiple of 5 nm extracts about 0.9 um longer.
place sky130_fd_pr__res_high_po_0p35 32.5 30.0 l 27.53 nx 11 snake 1 viagl 80 viagr 80

# follower, CF and RF on its source side
set msf [mos nfet 43.0 41.5 5 0.15 12]
place sky130_fd_pr__cap_mim_m3_1 51.5 43.0 -turn sideways w 4.5 l 4.5
place sky130_fd_pr__res_high_po_2p85 51.5 37.6 -turn {clockwise 90} l 2.1 viagl 80 viagr 80

# sink, five rows of twelve fingers
set rows {33.0 28.6 24.2 19.8 15.4}
set sinks {}
foreach y $rows {lappend sinks [mos nfet 46.5 $y 2 1 12]}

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

# follower gate, out to Cs on metal4 across RG
gate $msf 40.9
stack 40.9 [dict get $msf ytop] 4
rect metal4 23.5 44.01 41.2 44.61

# RG ends, GATE at the top and VBSF down to the bottom edge
endcontact 36.65 41.605 43.765
rect metal1 36.475 41.605 36.825 44.47
stack 36.65 44.31 4
endcontact 28.35 16.235 18.395
rect metal1 28.175 14.74 28.525 18.395
stack 28.35 14.9 3
rect metal3 28.15 0.5 28.55 15.16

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

# RF between SOURCE and FB, FB on metal4 to Cfb
stack 49.45 37.6 3
rect metal3 47.52 37.34 49.71 37.86
stack 53.55 37.6 4
rect metal4 53.3 37.3 53.8 41.3
rect metal4 54.0 41.5 57.2 44.5

# guard rings to VSS, RG and the follower through metal1 jumpers, RF onto the top sink row
foreach y [lrange $rows 0 3] {
    rect metal1 37.275 [expr {$y - 0.15}] 38.305 [expr {$y + 0.15}]
}
rect metal1 37.275 40.35 39.665 40.65
rect metal1 54.695 34.3 54.925 35.725
rect metal1 54.3 35.495 54.925 35.725

# ports
pin OUT1 metal4 -1.5 16.5 0.84 32.5
pin GN metal4 80.16 16.5 82.5 32.5
pin VBSF metal3 28.15 0.5 28.55 1.5
pin VNSINK metal3 39.205 0.5 39.605 1.5
pin VSS metal3 37.69 0.5 38.69 1.5
pin VDD metal2 45.3 47.6 46.3 48.6

finish lna_feedback
