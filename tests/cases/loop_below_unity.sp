* three-pole loop that never reaches unity gain, Tian probe between a 200 ohm driver and an 800 ohm || 2 pF load
.param tian_v=1 tian_i=0

e1 a1 0 load 0 -0.6
r1 a1 b1 1k
c1 b1 0 1.5915n
e2 a2 0 b1 0 1
r2 a2 b2 1k
c2 b2 0 1.5915p
edrv a3 0 b2 0 1
rout a3 drv 200

Vtian drv load dc 0 ac {tian_v}
Itian 0 load dc 0 ac {tian_i}

rin load 0 800
cin load 0 2p

.control
set num_threads=1
ac dec 50 10k 20g
write tian_v.raw v(load) i(vtian)
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 10k 20g
write tian_i.raw v(load) i(vtian)
.endc

.end
