* AC-coupled loop with two unity crossings, the lower one with the lesser margin
.param tian_v=1 tian_i=0

e1 a1 0 gn 0 -30
ch1 a1 b1 15.915p
rh1 b1 0 1k
e2 a2 0 b1 0 1
ch2 a2 b2 159.15p
rh2 b2 0 1k
e3 a3 0 b2 0 1
rl3 a3 b3 1k
cl3 b3 0 3.183p
edrv a4 0 b3 0 1
rout a4 drv 200

vloop drv gn dc 0 ac {tian_v}
iloop 0 gn dc 0 ac {tian_i}

rin gn 0 800
cin gn 0 1p

.control
set num_threads=1
ac dec 50 10k 20g
write tian_v.raw v(gn) i(vloop)
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 10k 20g
write tian_i.raw v(gn) i(vloop)
.endc

.end
