* series R, shunt C at port 2
.subckt dut p1 p2
r1 p1 p2 50
c1 p2 0 2p
.ends
