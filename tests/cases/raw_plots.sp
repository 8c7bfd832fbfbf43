* raw file reader test: operating point, DC sweep and AC sweep in one file
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
vsense b c dc 0
r3 c 0 1k

.op
.dc v1 0 2 0.5
.ac dec 10 1meg 1g

.end
