# Drawing helpers shared by the leaf scripts: devices from the kit's generators,
# rectangles, via stacks and ports. Coordinates are in microns.

# The kit's generators draw at the origin, and a new device is moved into place by selecting
# everything around the origin. The scripts' coordinates are therefore drawn 1 mm away, and
# finish moves the cell back.
set ::off 1000

proc rect {layer x1 y1 x2 y2} {
    set o $::off
    box [expr {$x1 + $o}]um [expr {$y1 + $o}]um [expr {$x2 + $o}]um [expr {$y2 + $o}]um
    paint $layer
}

# a contact of the given size centred on (x, y)
proc cut {layer x y {w 0.32} {h {}}} {
    if {$h eq {}} {set h $w}
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# vias from metal BOTTOM (metal1 unless given) up to metal TOP at (x, y), each on metal pads
# that enclose it on every side
array set viaName {2 via1 3 via2 4 via3 5 via4}
array set viaSize {2 {0.26 0.26} 3 {0.32 0.32} 4 {0.40 0.40} 5 {1.30 1.30}}
proc stack {x y top {bottom 1}} {
    global viaName viaSize
    for {set m [expr {$bottom + 1}]} {$m <= $top} {incr m} {
        lassign $viaSize($m) w h
        # metal1 stays 0.32 high, so that a via fits on a gate bar
        set ph [expr {$m == 2 ? 0.32 : $h + 0.2}]
        cut metal[expr {$m - 1}] $x $y [expr {$w + 0.2}] $ph
        cut metal$m $x $y [expr {$w + 0.2}] $ph
        cut $viaName($m) $x $y $w $h
    }
}

# a via1 on a source or drain column, with a metal1 pad wider than the column under it
proc colvia {x y} {
    cut metal1 $x $y 0.30 0.60
    cut via1 $x $y 0.26 0.44
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A MOSFET from the kit's generator, centred on (x, y), with its gate heads at both ends merged
# into bars on poly, li and metal1. The generator contacts a short gate at one end only, so the
# bars halve the gate resistance and take a contact at each end of every finger.
# FLAVOUR is the model's suffix, _lvt for a low-Vt device.
# Returns a dict: cols (x of the source/drain columns, drain first), ytop and ybot (gate bar
# centres), pitch, and ringx (x offset of the guard ring's contact line from the centre).
proc mos {type x y w l nf {guard 1} {flavour {}}} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_01v8${flavour}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard $guard
    # metal1 along both sides of the guard ring, to tie it there
    foreach side {viagl viagr} {dict set p $side 80}
    dict set p min_allc 0
    sky130::sky130_fd_pr__${type}_01v8${flavour}_draw $p

    # column pitch as the generator spaces fingers (a short gate is stretched to 0.19 um)
    set he [expr {$nf > 1 && $l < 0.185 ? 0.095 : $l / 2.0}]
    set pitch [expr {2 * ($he + 0.145)}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {($i - $nf / 2.0) * $pitch}]
    }

    # gate bars, still at the origin
    set s [cif scale out]
    set half [expr {$w / 2.0}]
    set xl [expr {[lindex $cols 0] + $pitch / 2.0 - 0.3}]
    set xr [expr {[lindex $cols end] - $pitch / 2.0 + 0.3}]
    set bars {}
    foreach side {1 -1} {
        foreach layer {poly locali metal1} {
            box ${xl}um [expr {$side * ($half + 0.1)}]um ${xr}um [expr {$side * ($half + 0.6)}]um
            select clear
            select area $layer
            set b [select bbox]
            select clear
            box values {*}$b
            paint $layer
        }
        # metal1 widened outward so that a via1 fits on the bar
        set lo [expr {[lindex $b 1] * $s}]
        set hi [expr {[lindex $b 3] * $s}]
        if {$side > 0} {set hi [expr {$hi + 0.07}]} else {set lo [expr {$lo - 0.07}]}
        box [expr {[lindex $b 0] * $s}]um ${lo}um [expr {[lindex $b 2] * $s}]um ${hi}um
        paint metal1
        lappend bars [expr {($lo + $hi) / 2.0}]
    }

    # into place
    set rx [expr {$nf * $pitch / 2.0 + 3}]
    set ry [expr {$w / 2.0 + 3}]
    box -${rx}um -${ry}um ${rx}um ${ry}um
    select clear
    select area
    move e [expr {$x + $::off}]um
    move n [expr {$y + $::off}]um
    select clear
    # the generator marks the cell's bounding box with the device at the origin
    property FIXED_BBOX {}
    set moved {}
    foreach c $cols {lappend moved [expr {$c + $x}]}
    set fw [expr {$pitch + 0.29}]
    set ringx [expr {(($nf - 1) * $pitch + $fw) / 2.0 + 0.425}]
    return [dict create cols $moved ytop [expr {[lindex $bars 0] + $y}] \
                ybot [expr {[lindex $bars 1] + $y}] pitch $pitch ringx $ringx]
}

# both gate bars up to metal3 at xg, joined on metal3
proc gate {d xg} {
    foreach yy [list [dict get $d ytop] [dict get $d ybot]] {
        stack $xg $yy 3
    }
    rect metal3 [expr {$xg - 0.2}] [dict get $d ybot] [expr {$xg + 0.2}] [dict get $d ytop]
}

# erase, as rect paints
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

# a via1 of height H on each listed source/drain column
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

# Source and drain columns as the stack and its replica draw them, so that both see the same
# contact and li resistance in every finger.
# Keeps li and the diffusion contacts of the source/drain column at x only from la to lb, and
# metal1 and mcons only from ya to yb (relative to the row centre yc). Li or metal1 beside a gate
# bar, a gate finger or a column of another net is capacitance on both nets. A drain column can
# lose most of its li, because the diffusion carries its current the rest of the way.
proc column {x yc la lb ya yb {diff ndiff}} {
    set c [expr {$diff eq "pdiff" ? "pdc" : "ndc"}]
    erasebox viali [expr {$x - 0.2}] [expr {$yc - 2.1}] [expr {$x + 0.2}] [expr {$yc + 2.1}]
    erasebox metal1 [expr {$x - 0.2}] [expr {$yc - 2.1}] [expr {$x + 0.2}] [expr {$yc + 2.1}]
    foreach {a b} [list -2.1 $la $lb 2.1] {
        erasebox locali [expr {$x - 0.2}] [expr {$yc + $a}] [expr {$x + 0.2}] [expr {$yc + $b}]
    }
    foreach {a b} [list -2.0 [expr {$la + 0.08}] [expr {$lb - 0.08}] 2.0] {
        erasebox $c [expr {$x - 0.1}] [expr {$yc + $a}] [expr {$x + 0.1}] [expr {$yc + $b}]
        rect $diff [expr {$x - 0.165}] [expr {$yc + $a}] [expr {$x + 0.165}] [expr {$yc + $b}]
    }
    rect locali [expr {$x - 0.085}] [expr {$yc + $la}] [expr {$x + 0.085}] [expr {$yc + $lb}]
    rect viali [expr {$x - 0.085}] [expr {$yc + $ya}] [expr {$x + 0.085}] [expr {$yc + $yb}]
    rect metal1 [expr {$x - 0.115}] [expr {$yc + $ya - 0.06}] [expr {$x + 0.115}] [expr {$yc + $yb + 0.06}]
}

# via1 and via2 stacked on each listed drain column, up to a metal3 bus 0.34 um high at y
proc drainbus {d y cols x1 x2} {
    foreach i $cols {
        set x [column_x $d $i]
        cut metal1 $x $y 0.30 0.42
        cut metal2 $x $y 0.37 0.32
        cut via1 $x $y 0.26 0.26
        cut via2 $x $y 0.28 0.28
    }
    rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# Magic's own DRC count in the log, then the cell as GDS beside it
proc finish {cell} {
    set r [expr {2 * $::off}]
    box -${r}um -${r}um ${r}um ${r}um
    select clear
    select area
    move w $::off\um
    move s $::off\um
    select clear
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc listall count total] Magic DRC errors"
    save $cell
    gds write $cell.gds
    quit -noprompt
}

# Any other device from the kit's generators (MIM caps, poly resistors), drawn at the origin
# and moved to (x, y). With -turn CMD first (sideways, or clockwise 90), the device is turned
# about its own centre before the move. Returns its bounding box after the move, in microns.
proc place {device x y args} {
    set turn {}
    if {[lindex $args 0] eq "-turn"} {
        set turn [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box 0 0 0 0
    set p [dict merge [sky130::${device}_defaults] $args]
    sky130::${device}_draw $p
    property FIXED_BBOX {}
    set r 500
    box -${r}um -${r}um ${r}um ${r}um
    select clear
    select area
    if {$turn ne {}} {
        lassign [select bbox] x1 y1 x2 y2
        {*}$turn
        lassign [select bbox] u1 v1 u2 v2
        move e [expr {round((($x1 + $x2) - ($u1 + $u2)) / 2.0)}]i
        move n [expr {round((($y1 + $y2) - ($v1 + $v2)) / 2.0)}]i
    }
    set s [cif scale out]
    set b [select bbox]
    move e [expr {$x + $::off}]um
    move n [expr {$y + $::off}]um
    select clear
    return [list [expr {[lindex $b 0] * $s + $x}] [expr {[lindex $b 1] * $s + $y}] \
                 [expr {[lindex $b 2] * $s + $x}] [expr {[lindex $b 3] * $s + $y}]]
}
