source [file join [file dirname [info script]] lib.tcl]
file delete -force lna_replica.mag
load lna_replica -force

# one-eighth replica: the stack's finger (4 um by 0.15 um), 8 fingers a device
set w 4
set nf 8

# devices, M3R over M2R over M1R
set m3 [mos pfet 20 33.2 $w 0.15 $nf]
set m2 [mos nfet 20 26.4 $w 0.15 $nf]
set m1 [mos nfet 20 20 $w 0.15 $nf]

straps $m1 20.9 19.1 17.9 24.0
straps $m2 27.3 25.5 17.9 24.0
straps $m3 32.3 34.1 17.9 24.6

# gates
gate $m1 18.4
gate $m2 18.4
gate $m3 18.4

# VREP and the cascode node on metal3, right of the devices
stack 23.6 27.3 3
stack 23.6 32.3 3
rect metal3 23.4 27.3 23.8 32.3
stack 23.6 20.9 3
stack 23.6 25.5 3
rect metal3 23.4 20.9 23.8 25.5

# rails: sources onto the guard rings, and M2R's p-tap ring to M1R's on metal2
stack 22.49 19.1 2
stack 22.49 34.1 2
stack 17.51 21.5 2
stack 17.51 25.0 2
rect metal2 17.36 21.5 17.66 25.0

# ports
pin VBN metal3 18.2 19.0 18.6 21.0
pin VCAS metal3 18.2 25.4 18.6 27.4
pin VBP metal3 18.2 32.2 18.6 34.2
pin VREP metal3 23.4 29.0 23.8 31.0
pin VDD metal2 24.0 33.85 24.6 34.35
pin VSS metal2 17.9 18.85 18.1 19.35

finish lna_replica
