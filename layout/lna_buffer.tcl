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
place sky130_fd_pr__res_high_po_0p35 20.5 0 l 20 viagb 80
set sf [mos nfet 0 30 5 0.15 24]

# MSINK in five rows of 40 fingers, 3.57 um apart so that neighbouring guard rings coincide
set rows {-7.14 -3.57 0 3.57 7.14}
set sinks {}
foreach y $rows {
    lappend sinks [mos nfet 52 $y 2 1 40]
}

# Isolated p-wells, each a deep n-well with its n-well ring, the guard rings 2.07 um inside the
# deep n-well's edge. The kit's helper draws on the box as it stands, so the box is set 1 mm off
# like every other shape.
proc isolate {x1 y1 x2 y2} {
    set o $::off
    box [expr {$x1 + $o}]um [expr {$y1 + $o}]um [expr {$x2 + $o}]um [expr {$y2 + $o}]um
    sky130::deep_nwell_draw
}
isolate -8.4 24.5 8.4 35.5
isolate 23.56 -10.995 80.44 10.995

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

# sink rows: RFOUT and VSS straps, p-well ties on VSS, NSG at both ends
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

# RNS: NSG from its top end over the sink's ring to the gate spine, VNSINK down to the bottom edge
stack 20.5 11.5 3
rect metal3 20.24 11.3 [expr {$first + 0.7}] 11.7
rect metal3 [expr {$first + 0.3}] $yhigh [expr {$first + 0.7}] 11.7
stack 20.5 -10.6 2
rect metal2 20.27 -10.76 22.0 -10.44
rect metal2 21.6 -21 22.0 -10.44

# sink's n-well ring to VDD, round the RFOUT trunk on metal2 to SF2's drain strap
cut mcon 27.0 11.025 6.0 0.17
cut metal1 27.0 11.025 6.2 0.32
stack 24.2 11.025 2
rect metal2 24.0 11.025 24.4 23.5
rect metal2 5.0 22.5 24.4 23.5
rect metal2 5.0 22.5 6.0 27.8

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

# guard rings of RG and RNS to VSUB
stack -22 -15.145 4
rect metal4 -22.3 -17 -21.7 -14.845
stack 20.5 -12.645 4
rect metal4 20.2 -17 20.8 -12.345

# ports
pin RFOUT metal4 10.5 16 80.84 21
pin VSUB metal4 -24 -21 21 -17
pin VSS metal4 24 -21 80.84 -17
pin OUT1 metal4 14.58 -2 17 2
pin VNSINK metal2 21.6 -21 22.0 -20
pin VBBUF metal2 [expr {$h3 - 0.25}] 13.3 [expr {$h3 + 0.25}] 17.0
pin VDD metal3 -12.5 27.8 -10.5 29.6

finish lna_buffer
