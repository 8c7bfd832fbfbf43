* matched 6 dB pi pad, 50 ohm
.param ratio={pow(10, 6/20)}
.param rshunt={50*(ratio+1)/(ratio-1)}
.param rseries={50*(ratio*ratio-1)/(2*ratio)}
.subckt dut p1 p2
r1 p1 0 {rshunt}
r2 p1 p2 {rseries}
r3 p2 0 {rshunt}
.ends
