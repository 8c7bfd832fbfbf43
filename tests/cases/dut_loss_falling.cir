* loss that falls with frequency: R in parallel with C, shunt R at port 2
.subckt dut p1 p2
r1 p1 p2 100
c1 p1 p2 0.5p
r2 p2 0 300
.ends
