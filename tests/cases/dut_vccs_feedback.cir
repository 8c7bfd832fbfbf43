* VCCS amplifier with RC feedback and resistive loss at both ports
.subckt dut p1 p2
rin p1 0 100
g1 p2 0 p1 0 40m
rout p2 0 150
rf p1 p2 2k
cf p1 p2 50f
.ends
