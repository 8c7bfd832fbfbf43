source [file join [file dirname [info script]] lib.tcl]
file delete -force lna_buffer.mag
load lna_buffer -force

# via1 along a source or drain column, from y1 to y2
proc columnvia {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.06}] [expr {$x + 0.15}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# devices
place sky130_fd_pr__cap_mim_m3_1 0 0 w 28.3 l 28.3
place sky130_fd_pr__res_high_po_0p35 -22 0 l 25 nx 4 viagb 80
set sf [mos nfet 0 30 5 0.15 24]

# MSINK in five rows of 40 fingers, 3.57 um apart so that neighbouring guard rings coincide
set rows {-7.14 -3.57 0 3.57 7.14}
set sinks {}
foreach y $rows {
    lappend sinks [mos nfet 52 $y 2 1 40]
}

# SF2's isolated p-well: deep n-well with its n-well ring
# The kit's helper draws on the box as it stands, so the box is set 1 mm off like every other shape.
box [expr {-8.4 + $off}]um [expr {24.5 + $off}]um [expr {8.4 + $off}]um [expr {35.5 + $off}]um
sky130::deep_nwell_draw

# RG: segments 0.83 um apart in series, GATE on the first and VBBUF on the last
set heads {}
foreach k {0 1 2 3} {
    lappend heads [expr {-22 + ($k - 1.5) * 0.83}]
}
lassign $heads h0 h1 h2 h3
rect metal1 [expr {$h0 - 0.125}] -14.55 [expr {$h1 + 0.125}] -14.0
rect metal1 [expr {$h1 - 0.125}] 14.0 [expr {$h2 + 0.125}] 14.55
rect metal1 [expr {$h2 - 0.125}] -14.55 [expr {$h3 + 0.125}] -14.0
stack $h3 13.5 2

# SF2 straps: RFOUT above, VDD below
set cols [dict get $sf cols]
for {set i 0} {$i < [llength $cols]} {incr i} {
    set x [lindex $cols $i]
    if {$i % 2} {columnvia $x 30.5 32.1} else {columnvia $x 27.9 29.5}
}
rect metal2 -6.6 30.4 12.5 32.2
rect metal2 -12.5 27.8 6.1 29.6

# both straps doubled on metal3, since each carries the full 5 mA at one end
rect metal3 -6.6 30.4 12.5 32.2
rect via2 -5.9 30.5 5.9 32.1
rect metal3 -12.5 27.8 6.1 29.6
rect via2 -12.4 27.9 5.9 29.5

# SF2 p-well ties on RFOUT
columnvia -6.33 30.5 32.1
columnvia 6.33 30.5 32.1

# n-well ring on VDD
cut mcon -8.43 28.7 0.17 1.6
columnvia -8.43 27.9 29.5

# GATE: SF2 gate bars, down to the MIM top plate and across to RG
foreach xg {-3 3} {
    stack $xg [dict get $sf ytop] 4
    stack $xg [dict get $sf ybot] 4
    rect metal4 [expr {$xg - 0.5}] 13.5 [expr {$xg + 0.5}] [dict get $sf ytop]
}
stack $h0 13.5 4
rect metal4 [expr {$h0 - 0.3}] 13.2 -14.0 13.8

# sink rows: RFOUT and VSS straps, ring ties, VNSINK at both ends
foreach d $sinks y $rows {
    set cols [dict get $d cols]
    set first [lindex $cols 0]
    set last [lindex $cols end]
    rect metal2 [expr {$first - 0.3}] [expr {$y + 0.1}] [expr {$last + 0.3}] [expr {$y + 0.8}]
    rect metal2 [expr {$first - 0.72}] [expr {$y - 0.8}] [expr {$last + 0.72}] [expr {$y - 0.1}]
    for {set i 0} {$i < [llength $cols]} {incr i} {
        colvia [lindex $cols $i] [expr {$y + ($i % 2 ? -0.45 : 0.45)}]
    }
    colvia [expr {$first - 0.57}] [expr {$y - 0.45}]
    colvia [expr {$last + 0.57}] [expr {$y - 0.45}]
    foreach xg [list [expr {$first + 0.5}] [expr {$last - 0.5}]] {
        stack $xg [dict get $d ytop] 3
        stack $xg [dict get $d ybot] 3
    }
}
set first [lindex [dict get [lindex $sinks 0] cols] 0]
set last [lindex [dict get [lindex $sinks 0] cols] end]
set ylow [dict get [lindex $sinks 0] ybot]
set yhigh [dict get [lindex $sinks end] ytop]
foreach xg [list [expr {$first + 0.5}] [expr {$last - 0.5}]] {
    rect metal3 [expr {$xg - 0.2}] $ylow [expr {$xg + 0.2}] $yhigh
}
rect metal3 [expr {$first + 0.3}] -12 [expr {$first + 0.7}] $ylow

# metal3 stripes over the sink rows, RFOUT up and VSS down to the trunks
for {set k 0} {$k < 8} {incr k} {
    set xs [expr {$first + 3.2 + 6.45 * $k}]
    set x1 [expr {$xs - 0.6}]
    set x2 [expr {$xs + 0.6}]
    if {$k % 2} {
        rect metal3 $x1 -21 $x2 [expr {[lindex $rows end] - 0.1}]
        rect via3 [expr {$x1 + 0.1}] -20.6 [expr {$x2 - 0.1}] -17.4
        set offset -0.45
    } else {
        rect metal3 $x1 [expr {[lindex $rows 0] + 0.1}] $x2 21
        rect via3 [expr {$x1 + 0.1}] 16.4 [expr {$x2 - 0.1}] 20.6
        set offset 0.45
    }
    foreach y $rows {
        set yv [expr {$y + $offset}]
        rect via2 [expr {$x1 + 0.1}] [expr {$yv - 0.16}] [expr {$x2 - 0.1}] [expr {$yv + 0.16}]
    }
}

# RFOUT from SF2's source strap to the trunk
rect metal2 6.6 28.4 12.5 33.4
rect metal3 6.6 28.4 12.5 33.4
rect via2 6.8 28.6 12.3 33.2
rect metal3 10.5 16 12.5 28.4
rect via3 10.7 16.4 12.3 20.6

# RG's guard ring to VSS
stack -22 -15.145 4
rect metal4 -22.3 -17 -21.7 -14.845

# ports
pin RFOUT metal4 10.5 16 79 21
pin VSS metal4 -24 -21 79 -17
pin OUT1 metal4 14.58 -2 17 2
pin VNSINK metal3 [expr {$first + 0.3}] -12 [expr {$first + 0.7}] -9
pin VBBUF metal2 [expr {$h3 - 0.25}] 13.3 [expr {$h3 + 0.25}] 17.0
pin VDD metal3 -12.5 27.8 -10.5 29.6

finish lna_buffer
