* estimates balance: a node fed through a subcircuit's diode and resistor, an inductor and a clamp
.model dsmall d is=1e-14

.subckt leaf in out
R1 in mid 100
D1 mid out dsmall
R2 mid out 220
.ends leaf

Vdd vdd 0 1.8
X1 vdd node leaf
Rload node 0 470
L1 node tap 1n
Vtap tap 0 0.3
Dclamp 0 node dsmall
C1 node 0 1p

.control
set num_threads=1
save all @r.x1.r2[i] @d.x1.d1[id] @rload[i] @dclamp[id]
op
write balance_op.raw all
.endc
.end
