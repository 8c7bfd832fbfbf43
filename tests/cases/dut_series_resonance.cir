* series RLC between the ports, resonant near 4 GHz: S21 peaks inside the band and falls below it
.subckt dut p1 p2
r1 p1 a 10
l1 a b 5n
c1 b p2 316.6f
.ends
