* 50 ohm in series between the ports
.subckt dut p1 p2
r1 p1 p2 50
.ends
