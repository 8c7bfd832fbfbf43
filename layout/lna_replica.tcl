source [file join [file dirname [info script]] lib.tcl]
file delete -force lna_replica.mag
load lna_replica -force

# One-eighth replica: 8 of the stack's 64 fingers (4 um by 0.15 um) a device. Every source and
# drain column keeps exactly the li, contacts and metal1 that lna_input gives the stack's, so
# that each finger sees the same drain and source resistance, which extraction does not model.
set w 4
set fingers 8
set fingers_m3 8
set x0 20
set y1 20
set y2 26.4
set y3 33.2

# devices, M3R over M2R over M1R
set m3 [mos pfet $x0 $y3 $w 0.15 $fingers_m3]
set m2 [mos nfet $x0 $y2 $w 0.15 $fingers]
set m1 [mos nfet $x0 $y1 $w 0.15 $fingers]
set even [span 0 $fingers 2]
set odd [span 1 $fingers 2]
set xl [expr {[column_x $m1 0] - 0.3}]

# M1R: NXR on the even columns under its strap, VSS on the odd ones
foreach i $even {column [column_x $m1 $i] $y1 -1.865 1.865 -1.69 1.69}
foreach i $odd {column [column_x $m1 $i] $y1 -1.865 1.865 -1.69 1.69}
rect metal2 $xl [expr {$y1 + 0.8}] 24.0 [expr {$y1 + 1.3}]
colvias $m1 [expr {$y1 + 1.05}] $even 0.26
rect metal2 17.2 [expr {$y1 - 1.75}] 24.0 [expr {$y1 - 0.45}]
colvias $m1 [expr {$y1 - 1.1}] $odd

# M2R: NXR on the even columns, VREP on the odd ones
foreach i $even {column [column_x $m2 $i] $y2 -1.865 1.865 -1.69 1.69}
foreach i $odd {column [column_x $m2 $i] $y2 -0.845 1.185 0.5 0.8}
rect metal2 $xl [expr {$y2 - 1.25}] 24.0 [expr {$y2 - 0.75}]
colvias $m2 [expr {$y2 - 1.0}] $even 0.26
drainbus $m2 [expr {$y2 + 0.65}] $odd $xl 24.0

# M3R: VDD on the even columns, VREP on the odd ones
set even3 [span 0 $fingers_m3 2]
set odd3 [span 1 $fingers_m3 2]
foreach i $even3 {column [column_x $m3 $i] $y3 -1.865 1.865 -0.4 1.69 pdiff}
foreach i $odd3 {column [column_x $m3 $i] $y3 -1.185 0.165 -1.0 -0.7 pdiff}
drainbus $m3 [expr {$y3 - 0.85}] $odd3 $xl 24.0
rect metal2 17.2 [expr {$y3 + 0.45}] 24.6 [expr {$y3 + 1.75}]
colvias $m3 [expr {$y3 + 1.1}] $even3

# gates: both bars up to metal4, which passes over the metal3 drain buses
foreach d [list $m1 $m2 $m3] {
    foreach y [list [dict get $d ytop] [dict get $d ybot]] {stack 18.4 $y 4}
    rect metal4 18.15 [dict get $d ybot] 18.65 [dict get $d ytop]
}

# VREP and the cascode node on metal3, right of the devices
rect metal3 23.4 [expr {$y2 + 0.48}] 23.8 [expr {$y3 - 0.68}]
foreach y [list [expr {$y1 + 1.05}] [expr {$y2 - 1.0}]] {
    cut metal2 22.8 $y 0.38 0.38
    cut via2 22.8 $y 0.28 0.28
    cut metal3 22.8 $y 0.4 0.4
}
rect metal3 22.6 [expr {$y1 + 1.05}] 23.0 [expr {$y2 - 1.0}]

# rails: VSS and VDD straps onto the guard rings, and M2R's p-tap ring to M1R's on metal2
foreach {d y} [list $m1 [expr {$y1 - 1.1}] $m3 [expr {$y3 + 1.1}]] {
    foreach side {-1 1} {colvia [expr {$x0 + $side * [dict get $d ringx]}] $y}
}
set left [expr {$x0 - [dict get $m1 ringx]}]
stack $left [expr {$y1 + 1.9}] 2
stack $left [expr {$y2 - 1.9}] 2
rect metal2 [expr {$left - 0.15}] [expr {$y1 + 1.9}] [expr {$left + 0.15}] [expr {$y2 - 1.9}]

# ports
pin VBN metal4 18.15 19.0 18.65 21.0
pin VCAS metal4 18.15 25.4 18.65 27.4
pin VBP metal4 18.15 32.2 18.65 34.2
pin VREP metal3 23.4 29.0 23.8 31.0
pin VDD metal2 24.0 [expr {$y3 + 0.45}] 24.6 [expr {$y3 + 1.75}]
pin VSS metal2 17.2 [expr {$y1 - 1.75}] 17.5 [expr {$y1 - 0.45}]

finish lna_replica
