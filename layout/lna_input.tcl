source [file join [file dirname [info script]] lib.tcl]
file delete -force lna_input.mag
load lna_input -force

# geometry helpers of this cell
proc erasebox {layer x1 y1 x2 y2} {
    set o $::off
    box [expr {$x1 + $o}]um [expr {$y1 + $o}]um [expr {$x2 + $o}]um [expr {$y2 + $o}]um
    erase $layer
}

proc finger_x {d i} {
    set cols [dict get $d cols]
    return [expr {([lindex $cols $i] + [lindex $cols [expr {$i + 1}]]) / 2.0}]
}

proc column_x {d i} {
    return [lindex [dict get $d cols] $i]
}

# vias from metal LO up to metal HI at (x, y), with the pads that stack draws
proc vias {x y lo hi} {
    global viaName viaSize
    for {set m [expr {$lo + 1}]} {$m <= $hi} {incr m} {
        lassign $viaSize($m) w h
        set ph [expr {$m == 2 ? 0.32 : $h + 0.2}]
        cut metal[expr {$m - 1}] $x $y [expr {$w + 0.2}] $ph
        cut metal$m $x $y [expr {$w + 0.2}] $ph
        cut $viaName($m) $x $y $w $h
    }
}

# a via1 on each listed source/drain column, for a strap 1 um high (0.7 um for OUT1's)
proc colvias {d y cols {h 0.8}} {
    foreach i $cols {
        set x [column_x $d $i]
        cut metal1 $x $y 0.30 [expr {$h + 0.16}]
        cut via1 $x $y 0.26 $h
    }
}

proc span {from to {step 1}} {
    set r {}
    for {set i $from} {$i <= $to} {incr i $step} {lappend r $i}
    return $r
}

# Splits the merged gate bars between finger k and finger k + 1. Adjacent heads at this pitch
# are too close for separate li pieces, so finger e (k or k + 1, always on the stack side) loses
# its contact and takes its gate through the poly bar from its neighbour.
proc cutbar {d k e} {
    set ck [finger_x $d $k]
    set ce [finger_x $d $e]
    if {$e == $k} {
        set cl [finger_x $d [expr {$k - 1}]]
        set cr [finger_x $d [expr {$k + 1}]]
    } else {
        set cl $ck
        set cr [finger_x $d [expr {$k + 2}]]
    }
    foreach yb [list [dict get $d ytop] [dict get $d ybot]] {
        erasebox poly [expr {$ck + 0.135}] [expr {$yb - 0.25}] [expr {$ck + 0.345}] [expr {$yb + 0.25}]
        erasebox viali [expr {$ce - 0.1}] [expr {$yb - 0.1}] [expr {$ce + 0.1}] [expr {$yb + 0.1}]
        erasebox pc [expr {$ce - 0.1}] [expr {$yb - 0.1}] [expr {$ce + 0.1}] [expr {$yb + 0.1}]
        rect poly [expr {$ce - 0.135}] [expr {$yb - 0.12}] [expr {$ce + 0.135}] [expr {$yb + 0.12}]
        erasebox locali [expr {$cl + 0.165}] [expr {$yb - 0.2}] [expr {$cr - 0.165}] [expr {$yb + 0.2}]
        erasebox metal1 [expr {$cl + 0.145}] [expr {$yb - 0.25}] [expr {$cr - 0.145}] [expr {$yb + 0.25}]
    }
}

# Keeps metal1 and its contacts on a source/drain column at x only from ya to yb (relative to
# the row centre yc). OUT1's columns keep them under their own strap alone, and the columns
# beside them keep them clear of it: full-height metal1 beside OUT1 doubles its capacitance.
proc contacts {x yc ya yb} {
    erasebox viali [expr {$x - 0.2}] [expr {$yc - 2.1}] [expr {$x + 0.2}] [expr {$yc + 2.1}]
    erasebox metal1 [expr {$x - 0.2}] [expr {$yc - 2.1}] [expr {$x + 0.2}] [expr {$yc + 2.1}]
    rect locali [expr {$x - 0.085}] [expr {$yc - 2.02}] [expr {$x + 0.085}] [expr {$yc + 2.02}]
    rect viali [expr {$x - 0.085}] [expr {$yc + $ya}] [expr {$x + 0.085}] [expr {$yc + $yb}]
    rect metal1 [expr {$x - 0.115}] [expr {$yc + $ya - 0.06}] [expr {$x + 0.115}] [expr {$yc + $yb + 0.06}]
}

# A gate bus on metal2, wide from x1 to x2 except where a metal3 link crosses it at one of
# GAPS: there it keeps only its narrow core (nlo to nhi, none if empty), to hold down the
# crossing's capacitance. The gate bar's own metal1 carries the current across.
proc gatebus {x1 x2 ylo yhi nlo nhi gaps} {
    if {$nhi > $nlo} {rect metal2 $x1 $nlo $x2 $nhi}
    set a $x1
    foreach g [lsort -real $gaps] {
        set b [expr {min($g - 0.55, $x2)}]
        if {$b > $a} {rect metal2 $a $ylo $b $yhi}
        set a [expr {max($a, $g + 0.55)}]
    }
    if {$x2 > $a} {rect metal2 $a $ylo $x2 $yhi}
}

# a 2 x 2 array of 22.5 um MIM units centred on (cx, cy), bottom plates joined on metal3
proc mim {cx cy} {
    place sky130_fd_pr__cap_mim_m3_1 $cx $cy w 22.5 l 22.5 nx 2 ny 2
    rect metal3 [expr {$cx - 0.6}] [expr {$cy - 23.5}] [expr {$cx + 0.6}] [expr {$cy + 23.5}]
    rect metal3 [expr {$cx - 24.96}] [expr {$cy - 0.6}] [expr {$cx + 24.96}] [expr {$cy + 0.6}]
}

# top-plate strips of a MIM array carried past its edge at SIDE (1 top, -1 bottom) to a band
proc plates {cx cy side y1 y2} {
    set edge [expr {$cy + $side * 24.1}]
    foreach {a b} {-24.565 -2.455 0.995 23.105} {
        rect metal4 [expr {$cx + $a}] [expr {min($edge, $y1)}] [expr {$cx + $b}] [expr {max($edge, $y2)}]
    }
}

# a mcon on the bottom side of a resistor's guard ring, for a resistor centred on (x, y)
# whose bounding box reaches H below its centre
proc ringtie {x y h} {
    set yb [expr {$y - $h + 0.265}]
    cut viali $x $yb 0.17 0.17
    cut metal1 $x $yb 0.29 0.23
    return $yb
}

# rows: M1 with M1D and the dummies, M2 with M2D, M3
set y1 0
set y2 5.57
set y3 12.17
set m1 [mos nfet 0 $y1 4 0.15 68]
set m2a [mos nfet -9.3 $y2 4 0.15 32]
set m2d [mos nfet 0 $y2 4 0.15 2]
set m2b [mos nfet 9.3 $y2 4 0.15 32]
set m3 [mos pfet 0 $y3 4 0.15 64]

# M1 row gate groups: dummy, 32 of M1, M1D, 32 of M1, dummy
cutbar $m1 0 1
cutbar $m1 32 32
cutbar $m1 34 35
cutbar $m1 66 66
foreach yb [list [dict get $m1 ytop] [dict get $m1 ybot]] {
    rect metal1 -17.005 [expr {$yb - 0.15}] -16.0 [expr {$yb + 0.15}]
    rect metal1 16.0 [expr {$yb - 0.15}] 17.005 [expr {$yb + 0.15}]
}
set gnfingers [concat [span 2 30 2] [span 36 64 2]]

# M1 straps: NX above, VSS below on metal2 to metal4
set nxcols [concat [span 2 32 2] [span 36 66 2]]
rect metal2 -15.66 0.8 15.66 1.8
colvias $m1 1.3 $nxcols
rect metal2 -37.5 -1.8 17.3 -0.8
colvias $m1 -1.3 [concat 0 [span 1 67 2] 68]
colvia -16.89 -1.3
colvia 16.89 -1.3
rect metal3 -16.6 -1.7 21.5 -0.9
rect metal3 16.9 -3.3 21.5 -0.9
cut via2 0 -1.3 32.6 0.32
rect metal4 -16.6 -1.7 16.6 -0.9
cut via3 0 -1.3 32.6 0.40

# M2 halves: NX on the even columns, OUT1 on the odd ones
foreach d [list $m2a $m2b] {
    foreach i [span 0 32 2] {contacts [column_x $d $i] $y2 -1.88 0.4}
    foreach i [span 1 31 2] {contacts [column_x $d $i] $y2 0.7 1.3}
    set x1 [expr {[column_x $d 0] - 0.3}]
    set x2 [expr {[column_x $d 32] + 0.3}]
    rect metal2 $x1 [expr {$y2 - 1.8}] $x2 [expr {$y2 - 0.8}]
    colvias $d [expr {$y2 - 1.3}] [span 0 32 2]
    rect metal2 $x1 [expr {$y2 + 0.65}] $x2 [expr {$y2 + 1.35}]
    colvias $d [expr {$y2 + 1.0}] [span 1 31 2] 0.6
    rect metal3 $x1 [expr {$y2 + 0.75}] $x2 [expr {$y2 + 1.25}]
    cut via2 [expr {($x1 + $x2) / 2.0}] [expr {$y2 + 1.0}] [expr {$x2 - $x1 - 0.6}] 0.32
}
rect metal3 17.0 [expr {$y2 + 0.75}] 19.5 [expr {$y2 + 1.25}]

# M3 straps: OUT1 below, VDD above on metal2 to metal4, ring tied to VDD
foreach i [span 0 64 2] {contacts [column_x $m3 $i] $y3 -0.4 1.88}
foreach i [span 1 63 2] {contacts [column_x $m3 $i] $y3 -1.3 -0.7}
rect metal2 -15.2 [expr {$y3 - 1.35}] 15.2 [expr {$y3 - 0.65}]
colvias $m3 [expr {$y3 - 1.0}] [span 1 63 2] 0.6
rect metal3 -15.2 [expr {$y3 - 1.25}] 15.2 [expr {$y3 - 0.75}]
cut via2 0 [expr {$y3 - 1.0}] 29.8 0.32
rect metal2 -16.3 [expr {$y3 + 0.8}] 16.3 [expr {$y3 + 1.8}]
colvias $m3 [expr {$y3 + 1.3}] [span 0 64 2]
colvia -15.93 [expr {$y3 + 1.3}]
colvia 15.93 [expr {$y3 + 1.3}]
rect metal3 -16.0 [expr {$y3 + 0.9}] 21.5 [expr {$y3 + 1.7}]
rect metal3 16.5 [expr {$y3 + 0.9}] 21.5 15.5
cut via2 0 [expr {$y3 + 1.3}] 31.4 0.32
rect metal4 -15.5 [expr {$y3 + 0.9}] 15.5 [expr {$y3 + 1.7}]
cut via3 0 [expr {$y3 + 1.3}] 30.4 0.40

# NX links, and OUT1's drain bus joined on metal3
set nxlinks {-14.5 -12.5 -10.5 -8.5 -6.5 -4.5 -2.5 2.5 4.5 6.5 8.5 10.5 12.5 14.5}
set outlinks {-14.5 -10.5 -6.5 -2.5 2.5 6.5 10.5 14.5}
foreach x $nxlinks {
    rect metal3 [expr {$x - 0.3}] 0.8 [expr {$x + 0.3}] [expr {$y2 - 0.8}]
    cut via2 $x 1.3 0.32 0.8
    cut via2 $x [expr {$y2 - 1.3}] 0.32 0.8
}
foreach x $outlinks {
    rect metal3 [expr {$x - 0.25}] [expr {$y2 + 1.0}] [expr {$x + 0.25}] [expr {$y3 - 1.0}]
}

# bias pair: NXD from M1D's drain up to M2D's sources, IBN from M2D's drain to M1D's gate
colvia 0 0
rect metal2 -1.16 -0.27 0.2 0.27
vias -0.9 0 2 3
rect metal3 -1.1 -0.26 -0.7 [expr {$y2 - 0.35}]
vias -0.9 [expr {$y2 - 0.35}] 2 3
foreach i {0 2} {colvia [column_x $m2d $i] [expr {$y2 - 0.35}]}
rect metal2 -1.16 [expr {$y2 - 0.62}] 0.63 [expr {$y2 - 0.08}]
colvia 0 [expr {$y2 + 0.35}]
vias 0 [expr {$y2 + 0.35}] 2 4
stack 0 [dict get $m1 ytop] 4
rect metal4 -0.3 2.0 0.3 [expr {$y2 + 0.65}]
rect metal4 -21.7 3.85 0.3 4.35
# IBN's metal3 stays 1.34 um clear of Cn's top plate, which capm.11 asks of unrelated metal3
stack 0 [dict get $m1 ybot] 2
rect metal2 -0.23 -3.3 0.23 -2.15
rect metal2 -35.5 -3.3 0.23 -2.9
vias -21.4 -3.1 2 3
rect metal3 -21.6 -3.36 -21.2 4.4
vias -21.4 4.1 3 4

# GN: bottom bar to metal4, top bar on metal2 fed from both ends
foreach i $gnfingers {
    stack [finger_x $m1 $i] [dict get $m1 ybot] 4
    stack [finger_x $m1 $i] [dict get $m1 ytop] 2
}
set yb [dict get $m1 ybot]
foreach {a b} {-15.42 -1.38 0.9 14.94} {
    rect metal2 $a [expr {$yb - 0.16}] $b [expr {$yb + 0.16}]
    rect metal3 $a [expr {$yb - 0.26}] $b [expr {$yb + 0.26}]
}
rect metal2 -19.3 1.95 -0.6 2.75
rect metal2 0.6 1.95 19.3 2.75
rect metal4 -24.565 -3.7 23.105 -2.0
foreach x {-18.65 18.65} {
    rect metal4 [expr {$x - 0.75}] -3.7 [expr {$x + 0.75}] 2.9
    rect metal3 [expr {$x - 0.75}] 1.8 [expr {$x + 0.75}] 2.9
    rect metal2 [expr {$x - 0.75}] 1.8 [expr {$x + 0.75}] 2.9
    cut via2 $x 2.35 1.3 0.9
    cut via3 $x 2.35 1.3 0.9
}

# VCAS: both M2 bars on metal2, joined at the left, the top one open under OUT1's links
foreach d [list $m2a $m2b] {
    foreach i [span 1 31 2] {
        set x [finger_x $d $i]
        stack $x [dict get $d ybot] 2
        set clear 1
        foreach g $outlinks {if {abs($x - $g) < 0.8} {set clear 0}}
        if {$clear} {stack $x [dict get $d ytop] 2}
    }
}
stack 0 [dict get $m2d ybot] 2
stack 0 [dict get $m2d ytop] 2
set yb [dict get $m2a ybot]
rect metal2 -20.56 [expr {$yb - 0.18}] 17.1 [expr {$yb + 0.18}]
vias -20.3 $yb 2 3
set yt [dict get $m2a ytop]
gatebus -20.56 17.1 [expr {$yt - 0.18}] [expr {$yt + 0.18}] 0 0 $outlinks
vias -20.3 $yt 2 3
rect metal3 -20.5 [dict get $m2a ybot] -20.1 [dict get $m2a ytop]
vias -20.3 5.2 3 4

# GP: top bar to metal4, bottom bar on metal2 fed from both ends
foreach i [span 1 63 2] {
    stack [finger_x $m3 $i] [dict get $m3 ytop] 4
    stack [finger_x $m3 $i] [dict get $m3 ybot] 2
}
set yt [dict get $m3 ytop]
rect metal2 -15.2 [expr {$yt - 0.16}] 15.2 [expr {$yt + 0.16}]
rect metal3 -15.2 [expr {$yt - 0.26}] 15.2 [expr {$yt + 0.26}]
gatebus -18.15 18.15 9.2 9.995 9.635 9.995 $outlinks
rect metal4 -24.565 [expr {$y3 + 2.0}] 23.105 [expr {$y3 + 3.7}]
foreach x {-17.55 17.55} {
    rect metal4 [expr {$x - 0.75}] 9.1 [expr {$x + 0.75}] [expr {$y3 + 2.5}]
    rect metal3 [expr {$x - 0.75}] 9.1 [expr {$x + 0.75}] 10.2
    rect metal2 [expr {$x - 0.75}] 9.1 [expr {$x + 0.75}] 10.2
    cut via2 $x 9.65 1.3 0.9
    cut via3 $x 9.65 1.3 0.9
}

# Cn below the stack, Cp above it, IN on their bottom plates
set cyn [expr {$y1 - 4.0 - 24.1}]
set cyp [expr {$y3 + 4.0 + 24.1}]
mim 0 $cyn
plates 0 $cyn 1 -3.7 -3.7
mim 0 $cyp
plates 0 $cyp -1 [expr {$y3 + 3.7}] [expr {$y3 + 3.7}]
rect metal3 -24.96 [expr {$cyn + 23.4}] -22.6 [expr {$cyp - 23.4}]

# Ccas and Cbn to the left, VSS on their bottom plates
set cxb -61
mim $cxb 30.1
plates $cxb 30.1 -1 4.7 4.7
rect metal4 -85.565 4.7 -20.0 5.7
mim $cxb -30.1
plates $cxb -30.1 1 -4.7 -4.7
rect metal4 -85.565 -5.7 -29.2 -4.7
rect metal3 -37.5 -6.7 -36.04 6.7
vias -36.8 -1.3 2 3

# Rret from IN down to VSS
place sky130_fd_pr__res_high_po_0p35 -27.5 -31.0 l 46
stack -27.5 -7.0 3
rect metal3 -27.8 -7.3 -24.9 -6.7
stack -27.5 -55.0 3
rect metal3 -37.5 -55.3 -27.2 -54.7
rect metal3 -37.5 -55.3 -36.04 -53.4
set yr [ringtie -27.5 -31.0 25.91]
rect metal1 -27.625 $yr -27.375 -54.5

# Rbn (VBN to GN) and Rfn (VBN to IBN)
foreach x {-30.5 -33.5} {
    place sky130_fd_pr__res_high_po_0p35 $x -18.0 l 18.4
    stack $x -7.8 4
    rect metal4 [expr {$x - 0.3}] -8.1 [expr {$x + 0.3}] -4.7
    set yr [ringtie $x -18.0 12.11]
}
rect metal1 -36.5 [expr {$yr - 0.115}] -30.5 [expr {$yr + 0.115}]
stack -36.3 $yr 4
# GN reaches Cn's plate strip inside a unit, because the strip narrows between the rows
stack -30.5 -28.2 4
rect metal4 -30.8 -28.5 -30.2 -25.0
rect metal4 -30.8 -26.0 -24.4 -25.0
stack -33.5 -28.2 2
rect metal2 -35.5 -28.4 -33.5 -28.0
rect metal2 -35.5 -28.4 -35.1 -2.9

# Rbp (VBP to GP)
place sky130_fd_pr__res_high_po_0p35 -30.5 32.0 l 18.4
stack -30.5 21.8 4
rect metal4 -30.8 21.5 -24.4 22.1
stack -30.5 42.2 3
set yr [ringtie -30.5 32.0 12.11]
rect metal1 -36.5 [expr {$yr - 0.115}] -30.5 [expr {$yr + 0.115}]
stack -36.3 $yr 4

# ports
pin IN metal3 -24.96 0.0 -22.6 2.0
pin GN metal4 -24.5 -3.7 -22.5 -2.0
pin GP metal4 -24.5 [expr {$y3 + 2.0}] -22.5 [expr {$y3 + 3.7}]
pin OUT1 metal3 18.0 [expr {$y2 + 0.75}] 19.5 [expr {$y2 + 1.25}]
pin IBN metal3 -21.6 0.0 -21.2 2.0
pin VBN metal4 -32.0 -5.7 -29.2 -4.7
pin VBP metal3 -30.76 41.9 -30.24 42.5
pin VCAS metal3 -20.5 5.8 -20.1 7.4
pin VDD metal3 20.0 [expr {$y3 + 0.9}] 21.5 15.5
pin VSS metal3 20.0 -3.3 21.5 -0.9

finish lna_input
