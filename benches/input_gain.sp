* anthem-reuse lna_input alone: voltage gain from IN to OUT1 at the band top into the followers' load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lna_input.spice
.param vdd=1.8

* supply and bias, the stack's own supply current measured apart
Vdd VDD 0 {vdd}
Vstack VDD VDDS 0
Ibn VDD IBN 221u
Vcas VCAS 0 1.1

* 50 ohm source through an off-chip coupling capacitor
Vs src 0 dc 0 ac 1
Rs src port 50
Cac port IN 100p

Xdut IN GN GP OUT1 IBN VBN VBP VCAS VDDS 0 lna_input

* the two followers and their coupling capacitors
Cload OUT1 0 100f

* OUT1 held at VDD/2 at DC in place of the replica loop: a 0.16 Hz low-pass keeps it open at RF.
* The servo's swing is bounded to the rails, because an unbounded one lets the operating point
* settle on a false solution with VBP thousands of volts below ground.
Rservo OUT1 sense 1meg
Cservo sense 0 1u
Bservo VBP 0 v = {vdd/2} + {vdd/2}*tanh(1e3*(v(sense) - {vdd/2}))
.nodeset v(vbp)=0.7 v(out1)={vdd/2}

* OUT1 shorted at RF for the transconductance, open for the gain
Cshort OUT1 short 1e-18
Vshort short 0 0

.control
set num_threads=1
op
let stack_ma = i(vstack)*1e3
let out1_v = v(out1)
let vbp_v = v(vbp)
let gn_v = v(gn)
echo "stack_ma = $&stack_ma"
echo "out1_v = $&out1_v"
echo "vbp_v = $&vbp_v"
echo "gn_v = $&gn_v"

ac lin 1 4.9e9 4.9e9
let gain_db = db(v(out1)/v(in))
let in_to_gn_db = db(v(gn)/v(in))
let in_to_gp_db = db(v(gp)/v(in))
echo "gain_db = $&gain_db"
echo "in_to_gn_db = $&in_to_gn_db"
echo "in_to_gp_db = $&in_to_gp_db"

alter cshort 1u
ac lin 1 4.9e9 4.9e9
let gm_ms = mag(i(vshort)/v(in))*1e3
echo "gm_ms = $&gm_ms"
.endc
.end
