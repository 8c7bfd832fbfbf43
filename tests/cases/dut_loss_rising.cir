* loss that rises with frequency: R in parallel with L, shunt R at port 2
.subckt dut p1 p2
r1 p1 p2 100
l1 p1 p2 2n
r2 p2 0 300
.ends
