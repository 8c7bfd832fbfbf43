* AC-coupled loop with two unity crossings, the upper one with the lesser margin
.param tian_v=1 tian_i=0

e1 a1 0 load 0 -30
ch1 a1 b1 159.15p
rh1 b1 0 1k
e2 a2 0 b1 0 1
rl2 a2 b2 1k
cl2 b2 0 31.83p
e3 a3 0 b2 0 1
rl3 a3 b3 1k
cl3 b3 0 3.183p
edrv a4 0 b3 0 1
rout a4 drv 200

Vtian drv load dc 0 ac {tian_v}
Itian 0 load dc 0 ac {tian_i}

rin load 0 800
cin load 0 1p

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
