source [file join [file dirname [info script]] lib.tcl]
file delete -force lna_input.mag
load lna_input -force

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

# One 22.5 um MIM unit with its capm centred on (ux, uy). The generator's bottom-plate contact
# strip on metal4 is removed and the metal3 beyond capm cut back to the 0.14 um rule, because the
# pairs are joined on metal3 and every square micron of bottom plate is capacitance on IN.
proc mimunit {ux uy} {
    place sky130_fd_pr__cap_mim_m3_1 [expr {$ux + 0.73}] $uy w 22.5 l 22.5
    erasebox via3 [expr {$ux + 11.6}] [expr {$uy - 11.5}] [expr {$ux + 13.0}] [expr {$uy + 11.5}]
    erasebox metal4 [expr {$ux + 11.6}] [expr {$uy - 11.5}] [expr {$ux + 13.0}] [expr {$uy + 11.5}]
    erasebox metal3 [expr {$ux + 11.39}] [expr {$uy - 11.5}] [expr {$ux + 13.0}] [expr {$uy + 11.5}]
}

# a 1 x 2 pair of units 0.84 um apart (capm.2a), bottom plates joined between them
proc mimpair {uy} {
    mimunit -11.67 $uy
    mimunit 11.67 $uy
    rect metal3 -0.6 [expr {$uy - 11.39}] 0.6 [expr {$uy + 11.39}]
    erasebox metal3 -23.2 [expr {$uy + 11.39}] 23.2 [expr {$uy + 11.5}]
    erasebox metal3 -23.2 [expr {$uy - 11.5}] 23.2 [expr {$uy - 11.39}]
    erasebox metal3 -23.2 [expr {$uy - 11.5}] -23.06 [expr {$uy + 11.5}]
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

# vias from a gate bar up to metal4 with the smallest pads the rules allow
proc gatestack {x y} {
    cut metal1 $x $y 0.38 0.32
    cut metal2 $x $y 0.38 0.32
    cut via1 $x $y 0.26 0.26
    cut via2 $x $y 0.28 0.28
    cut metal3 $x $y 0.49 0.49
    cut via3 $x $y 0.32 0.32
    cut metal4 $x $y 0.49 0.49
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

# The ring sides below M1 and above M3 are redrawn 0.6 um further out, away from the gate bars.
# The sides between the rows stay where the generator put them.
foreach {x1 x2} {-16.75 16.75} {
    erasebox psubdiffcont $x1 -2.9 $x2 -2.67
    erasebox locali $x1 -2.9 $x2 -2.67
}
foreach layer {psubdiff locali} {
    rect $layer -16.975 -3.47 16.975 -3.3
    rect $layer -16.975 -3.47 -16.805 -2.7
    rect $layer 16.805 -3.47 16.975 -2.7
}
rect psubdiffcont -16.5 -3.47 16.5 -3.3
erasebox nsubdiffcont -15.8 [expr {$y3 + 2.7}] 15.8 [expr {$y3 + 2.95}]
erasebox locali -15.8 [expr {$y3 + 2.7}] 15.8 [expr {$y3 + 2.95}]
foreach layer {nsubdiff locali} {
    rect $layer -16.015 [expr {$y3 + 3.33}] 16.015 [expr {$y3 + 3.5}]
    rect $layer -16.015 [expr {$y3 + 2.8}] -15.845 [expr {$y3 + 3.5}]
    rect $layer 15.845 [expr {$y3 + 2.8}] 16.015 [expr {$y3 + 3.5}]
}
rect nsubdiffcont -15.5 [expr {$y3 + 3.33}] 15.5 [expr {$y3 + 3.5}]
rect nwell -16.195 [expr {$y3 + 2.8}] 16.195 [expr {$y3 + 3.68}]

# M1 row gate groups: dummy, 32 of M1, M1D, 32 of M1, dummy
cutbar $m1 0 1
cutbar $m1 32 32
cutbar $m1 34 35
cutbar $m1 66 66
foreach yb [list [dict get $m1 ytop] [dict get $m1 ybot]] {
    rect metal1 -17.005 [expr {$yb - 0.15}] -16.0 [expr {$yb + 0.15}]
    rect metal1 16.0 [expr {$yb - 0.15}] 17.005 [expr {$yb + 0.15}]
}

# M1 columns: VSS nearly full height, NX only under its strap
set vsscols [concat 0 [span 1 67 2] 68]
set nxcols [concat [span 2 32 2] [span 36 66 2]]
foreach i $vsscols {column [column_x $m1 $i] $y1 -1.865 1.865 -1.69 1.69}
foreach i $nxcols {column [column_x $m1 $i] $y1 -1.865 1.865 -1.69 1.69}
column 0 $y1 -1.525 1.525 0.1 0.6

# M1 straps: NX above the centre, VSS below
rect metal2 -15.66 0.8 15.66 1.3
colvias $m1 1.05 $nxcols 0.26
rect metal2 -16.6 -1.75 19.6 -0.45
rect metal2 -37.5 -1.75 -16.6 -0.75
colvias $m1 -1.1 $vsscols
colvia -16.89 -1.1
colvia 16.89 -1.1
rect metal3 -16.6 -1.45 -1.36 -0.05
rect metal3 -0.24 -1.45 19.6 -0.05
rect metal3 16.6 -2.2 19.6 0.3
cut via2 -8.98 -0.95 14.64 0.32
cut via2 9.33 -0.95 18.54 0.32

# M2 halves: NX on the even columns, OUT1 on the odd ones
foreach d [list $m2a $m2b] {
    foreach i [span 0 32 2] {column [column_x $d $i] $y2 -1.865 1.865 -1.69 1.69}
    foreach i [span 1 31 2] {column [column_x $d $i] $y2 -0.845 1.185 0.5 0.8}
    set x1 [expr {[column_x $d 0] - 0.3}]
    set x2 [expr {[column_x $d 32] + 0.3}]
    rect metal2 $x1 [expr {$y2 - 1.25}] $x2 [expr {$y2 - 0.75}]
    colvias $d [expr {$y2 - 1.0}] [span 0 32 2] 0.26
    drainbus $d [expr {$y2 + 0.65}] [span 1 31 2] $x1 $x2
}

# M3: OUT1 below, VDD above, ring tied to VDD. OUT1's li keeps 1.35 um and four contacts of each
# column, which takes 8 fF off OUT1 and puts about 7 ohm more in series with M3's drains. M3R
# in the replica needs the same trim, or the drop shifts OUT1 against the replica.
foreach i [span 0 64 2] {column [column_x $m3 $i] $y3 -1.865 1.865 -0.4 1.69 pdiff}
foreach i [span 1 63 2] {column [column_x $m3 $i] $y3 -1.185 0.165 -1.0 -0.7 pdiff}
drainbus $m3 [expr {$y3 - 0.85}] [span 1 63 2] -16.65 16.65
rect metal2 -16.3 [expr {$y3 + 0.45}] 19.6 [expr {$y3 + 1.75}]
colvias $m3 [expr {$y3 + 1.1}] [span 0 64 2]
colvia -15.93 [expr {$y3 + 1.1}]
colvia 15.93 [expr {$y3 + 1.1}]
rect metal3 -16.0 [expr {$y3 + 0.05}] 19.6 [expr {$y3 + 1.45}]
rect metal3 16.95 [expr {$y3 - 0.3}] 19.6 [expr {$y3 + 2.0}]
cut via2 0 [expr {$y3 + 0.95}] 31.4 0.32

# NX links from M1's strap to M2's. Each end takes a row of seven via2 cuts along its strap,
# because each link carries a quarter of the stack's current and single cuts put 3.5 ohm in
# series with M1's drain at the high corner.
set nxlinks {}
foreach k {9 25 42 58} {lappend nxlinks [finger_x $m1 $k]}
foreach x $nxlinks {
    foreach y [list 1.05 [expr {$y2 - 1.0}]] {
        cut metal2 $x $y 2.78 0.38
        cut via2 $x $y 2.68 0.28
        cut metal3 $x $y 2.8 0.4
    }
    rect metal3 [expr {$x - 0.2}] 1.05 [expr {$x + 0.2}] [expr {$y2 - 1.0}]
}

# OUT1 joined at both row ends, clear of the gate bars
foreach x {-16.4 16.4} {
    rect metal3 [expr {$x - 0.25}] [expr {$y2 + 0.48}] [expr {$x + 0.25}] [expr {$y3 - 0.68}]
}
rect metal3 16.4 [expr {$y2 + 0.48}] 19.5 [expr {$y2 + 0.82}]

# Bias pair: NXD from M1D's drain up to M2D's sources, IBN from M2D's drain to M1D's top bar.
# M1D carries DC only, so its bottom bar takes its gate through the two fingers.
colvia 0 0.35
rect metal2 -1.16 0.08 0.2 0.62
stack -0.8 0.35 3 2
rect metal3 -1.0 0.09 -0.6 [expr {$y2 - 0.35}]
stack -0.9 [expr {$y2 - 0.35}] 3 2
foreach i {0 2} {colvia [column_x $m2d $i] [expr {$y2 - 0.35}]}
rect metal2 -1.16 [expr {$y2 - 0.62}] 0.63 [expr {$y2 - 0.08}]
colvia 0 [expr {$y2 + 0.35}]
stack 0 [expr {$y2 + 0.35}] 4 2
stack 0 [dict get $m1 ytop] 4
rect metal4 -0.3 2.0 0.3 [expr {$y2 + 0.65}]
rect metal4 -19.3 4.32 0.3 4.82
stack -19.0 4.57 4 3
rect metal3 -19.15 -2.2 -18.85 4.57
stack -19.0 -2.2 3 2
rect metal2 -32.9 -2.4 -19.0 -2.0

# GN: the bottom bar straight onto Cn's plates, the top bar from both row ends. The top bar has
# no stack next to an NX link, to keep the link 0.3 um from the metal3 pads.
set gnbottom [concat [span 2 30 2] [span 36 64 2]]
set gntop {}
foreach i $gnbottom {
    set x [finger_x $m1 $i]
    set clear 1
    foreach g $nxlinks {if {abs($x - $g) < 0.8} {set clear 0}}
    if {$clear} {lappend gntop $i}
}
foreach i $gnbottom {gatestack [finger_x $m1 $i] [dict get $m1 ybot]}
foreach i $gntop {gatestack [finger_x $m1 $i] [dict get $m1 ytop]}
set yb [dict get $m1 ybot]
set yt [dict get $m1 ytop]
rect metal4 -15.4 -4.4 15.4 [expr {$yb + 0.3}]
rect metal4 -18.3 [expr {$yt - 0.5}] -1.4 [expr {$yt + 0.5}]
rect metal4 1.4 [expr {$yt - 0.5}] 18.3 [expr {$yt + 0.5}]
rect metal4 -18.3 -4.4 -17.3 $yt
rect metal4 17.3 -4.4 18.3 $yt

# VCAS: both M2 bars on metal2, joined at the left
foreach d [list $m2a $m2b] {
    foreach i [span 1 31 2] {
        set x [finger_x $d $i]
        stack $x [dict get $d ybot] 2
        stack $x [dict get $d ytop] 2
    }
}
stack 0 [dict get $m2d ybot] 2
stack 0 [dict get $m2d ytop] 2
set yb [dict get $m2a ybot]
set yt [dict get $m2a ytop]
rect metal2 -19.5 [expr {$yb - 0.18}] 17.1 [expr {$yb + 0.18}]
rect metal2 -19.5 [expr {$yt - 0.18}] 17.1 [expr {$yt + 0.18}]
rect metal2 -19.5 [expr {$yb - 0.18}] -19.1 [expr {$yt + 0.18}]
# VCAS is M2's AC ground through Ccas, so the joint to metal4 takes arrays of via2 and via3
rect metal2 -20.2 6.2 -19.1 8.0
rect metal3 -20.2 6.2 -19.0 8.0
rect metal4 -20.2 6.2 -19.0 8.0
rect via2 -20.1 6.3 -19.2 7.9
rect via3 -20.1 6.3 -19.1 7.9

# GP: the top bar straight onto Cp's plates, the bottom bar from both row ends
foreach i [span 1 63 2] {
    gatestack [finger_x $m3 $i] [dict get $m3 ytop]
    gatestack [finger_x $m3 $i] [dict get $m3 ybot]
}
set yb [dict get $m3 ybot]
set yt [dict get $m3 ytop]
rect metal4 -15.4 [expr {$yt - 0.3}] 15.4 16.6
rect metal4 -18.3 [expr {$yb - 0.4}] 18.3 [expr {$yb + 0.4}]
rect metal4 -18.3 $yb -17.3 16.6
rect metal4 17.3 $yb 18.3 16.6

# Cn right below M1 and Cp right above M3, IN on the bottom plates, joined at the left. Their
# capm is 1.34 um from the gate stacks' metal3 pads (capm.11).
set cyn -15.2
set cyp 27.45
mimpair $cyn
mimpair $cyp
rect metal3 -23.06 [expr {$cyn + 11.39}] -20.66 [expr {$cyp - 11.39}]

# Ccas and Cbn to the left, VSS on their bottom plates. VCAS leaves Ccas below y = 5.7 um,
# clear of the bottom-plate contact strips that start 0.3 um above it.
set cxb -61
mim $cxb 30.1
plates $cxb 30.1 -1 5.0 5.0
rect metal4 -85.565 5.0 -34.0 5.7
rect metal4 -34.6 5.0 -34.0 7.6
rect metal4 -34.6 7.0 -19.0 7.6
mim $cxb -30.1
plates $cxb -30.1 1 -4.7 -4.7
rect metal4 -85.565 -5.7 -27.8 -4.7
rect metal3 -37.5 -6.7 -36.04 6.7
stack -36.8 -1.25 3 2

# Rret from IN down to VSS, right beside Cn
place sky130_fd_pr__res_high_po_0p35 -25.1 -31.0 l 46
stack -25.1 -7.0 3
rect metal3 -25.4 -7.3 -22.9 -6.7
stack -25.1 -55.0 3
rect metal3 -37.5 -55.3 -24.8 -54.7
rect metal3 -37.5 -55.3 -36.04 -53.4
set yr [ringtie -25.1 -31.0 25.91]
rect metal1 -25.225 $yr -24.975 -54.5

# Rbn (VBN to GN) and Rfn (VBN to IBN)
foreach x {-28.1 -31.1} {
    place sky130_fd_pr__res_high_po_0p35 $x -15.6 l 18.4
    stack $x -5.4 4
    set yr [ringtie $x -15.6 12.11]
}
rect metal1 -36.5 [expr {$yr - 0.115}] -28.1 [expr {$yr + 0.115}]
stack -36.3 $yr 4
stack -28.1 -25.8 4
rect metal4 -28.4 -26.1 -22.4 -25.5
stack -31.1 -25.8 2
rect metal2 -32.9 -26.0 -31.1 -25.6
rect metal2 -32.9 -26.0 -32.5 -2.0

# Rbp (VBP to GP), right beside Cp
place sky130_fd_pr__res_high_po_0p35 -25.1 26.8 l 18.4
stack -25.1 16.6 4
rect metal4 -25.4 16.3 -22.4 16.9
stack -25.1 37.0 3
set yr [ringtie -25.1 26.8 12.11]
rect metal1 -36.5 [expr {$yr - 0.115}] -25.1 [expr {$yr + 0.115}]
stack -36.3 $yr 4

# ports
pin IN metal3 -23.06 4.0 -20.66 6.0
pin GN metal4 -18.1 -3.6 -17.3 -2.6
pin GP metal4 -18.1 14.8 -17.3 15.8
pin OUT1 metal3 18.0 [expr {$y2 + 0.48}] 19.5 [expr {$y2 + 0.82}]
pin IBN metal3 -19.15 0.0 -18.85 2.0
pin VBN metal4 -32.0 -5.7 -29.2 -4.7
pin VBP metal3 -25.36 36.7 -24.84 37.3
pin VCAS metal2 -19.5 4.0 -19.1 6.0
pin VDD metal3 18.4 [expr {$y3 + 0.15}] 19.6 [expr {$y3 + 1.45}]
pin VSS metal3 18.4 -1.45 19.6 -0.15

finish lna_input
