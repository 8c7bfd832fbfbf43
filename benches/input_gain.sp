* anthem-reuse lna_input alone: voltage gain from IN to OUT1 at the band top into the followers' load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lna_input.spice
.include ../build/lna_feedback.spice
.include ../build/lna_buffer.spice
.include ../build/lna_bias.spice
.param vdd=1.8

* supply, the stack's own supply current measured apart
Vdd VDD 0 {vdd}
Vstack VDD VDDS 0

* 50 ohm source through an off-chip coupling capacitor
Vs src 0 dc 0 ac 1
Rs src port 50
Cac port IN 100p

Xdut IN GN GP OUT1 IBN VBN VBP VCAS VDDS 0 lna_input

* the followers from their schematics, as lna_core joins them: SF1 back into GN, SF2 into 50 ohm
* through the pad, with SF2's well junction and the estimated routes between the leaves
Xfeedback OUT1 GN VBSF VNSINK VDD 0 0 lna_feedback
Xbuffer OUT1 RFOUT VBBUF VNSINK VDD 0 0 lna_buffer
Xpwell RFOUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=131.8 perim=47.36
Cwire_gn GN 0 10f
Cwire_out1 OUT1 0 20f
Cwire_rfout RFOUT 0 15f
Cpad RFOUT 0 100f
Cout RFOUT load 100p
Rload load 0 50

* every bias from lna_bias itself, TRIM at code 4, so that IBN, VCAS and the followers' legs
* track the corner as they do in the whole IP
Xbias VDD 0 0 IBN VCAS VBSF VBBUF VNSINK VTAIL VDD 0 lna_bias

* The followers hang on OUT1 through their coupling capacitors, so nothing but the stack sets its
* DC level. A servo on VBP holds it at VDD/2 in place of the replica loop, and its 0.16 Hz low-pass
* keeps it open at RF. The servo's swing is bounded to the rails, because an unbounded one lets the
* operating point settle on a false solution with VBP thousands of volts below ground.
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
let vbsf_v = v(vbsf)
let vbbuf_v = v(vbbuf)
let vnsink_v = v(vnsink)
let rfout_v = v(rfout)
echo "stack_ma = $&stack_ma"
echo "out1_v = $&out1_v"
echo "vbp_v = $&vbp_v"
echo "gn_v = $&gn_v"
echo "vbsf_v = $&vbsf_v"
echo "vbbuf_v = $&vbbuf_v"
echo "vnsink_v = $&vnsink_v"
echo "rfout_v = $&rfout_v"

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
