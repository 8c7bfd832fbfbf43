* sparam testbench around a test two-port in dut.cir
.include dut.cir

vs1 s1 0 dc 0 ac 1
r1 s1 p1 50 noisy=0
vs2 s2 0 dc 0 ac 1
r2 s2 p2 50 noisy=0
xdut p1 p2 dut

.temp 16.85

.control
set num_threads=1
alter @vs2[acmag]=0
ac lin 100 0.1g 10g
write sp_port1.raw frequency v(p1) v(p2)

alter @vs1[acmag]=0
alter @vs2[acmag]=1
ac lin 100 0.1g 10g
write sp_port2.raw frequency v(p1) v(p2)

alter @vs1[acmag]=1
alter @vs2[acmag]=0
noise v(p2) vs1 lin 100 0.1g 10g
setplot previous
write sp_noise.raw frequency inoise_spectrum
.endc

.end
