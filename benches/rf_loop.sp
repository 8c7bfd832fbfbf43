* anthem-reuse source-follower feedback loop gain by Tian's method, broken at GN
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lna_top.sp
.param vdd=1.8
.param tian_v=1 tian_i=0

* DC for the loop's operating point, and a real ramp for its power-up transient
Vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})

* lna_top and lna_core written out, with the probe between Cfb's plate and M1's gate (TRIM at code 4)
Lg RFIN LG 1.6n
Rlg LG IN 5.027
Xinput IN GN GP OUT1 IBN VBN VBP VCAS VDDS VSSS lna_input
Xfeedback OUT1 GN_FEEDBACK VBSF VNSINK VDD 0 0 lna_feedback
Vtian GN_FEEDBACK GN dc 0 ac {tian_v}
Itian 0 GN dc 0 ac {tian_i}
Xbuffer OUT1 RFOUT VBBUF VNSINK VDD 0 0 lna_buffer
Xreplica VREP VBN VCAS VBP VDDR VSSR lna_replica
Rstack_vdd VDD VDDS 0.33
Rstack_vss VSSS 0 0.33
Rreplica_vdd VDDS VDDR 1.3
Rreplica_vss VSSR VSSS 1.3
Xpwell RFOUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=131.8 perim=47.36
Xsinkwell 0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1092.6 perim=149.5
Xsinkdnw 0 VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1250.8 perim=157.7
Xfollowerdnw 0 VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=184.8 perim=55.6
Cwire_gn GN 0 10f
Cwire_out1 OUT1 0 20f
Cwire_rfout RFOUT 0 15f
Cwire_vbn VBN 0 10f
Cwire_vcas VCAS 0 10f
Cwire_vbp VBP 0 10f
Xota VREP VBP VTAIL VDD 0 lna_ota
Xbias VDD 0 0 IBN VCAS VBSF VBBUF VNSINK VTAIL VDD 0 lna_bias
Xdecap VDD 0 VDD 0 lna_decap
Cplate_vssb 0 0 82f
Xtiewell 0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=81 perim=36
Xtiednw 0 VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=121 perim=44
Cwire_in IN 0 15f
Cwire_vrep VREP 0 10f
Cwire_ibn IBN 0 20f
Cwire_vbsf VBSF 0 20f
Cwire_vbbuf VBBUF 0 20f
Cwire_vnsink VNSINK 0 30f
Cwire_vtail VTAIL 0 10f

* the loop is judged with the ports terminated as in use
R1 p1 0 50
Cac1 p1 RFIN 100p
Cpad1 RFIN 0 100f
R2 p2 0 50
Cac2 p2 RFOUT 100p
Cpad2 RFOUT 0 100f

.control
save v(out1) @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id] v(gn) i(vtian)

* the settled power-up state, which the AC's operating point must reproduce
tran 20n 10u
* the bias current is the sum of lna_bias's output legs, since the drawn M1D has no name
let ibias = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]
meas tran settled_bias avg ibias from=9u to=10u
meas tran settled_out1 avg v(out1) from=9u to=10u
set bias_settled = "$&settled_bias"
set out1_settled = "$&settled_out1"
op
let ibias = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpt2.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpt0.msky130_fd_pr__pfet_01v8[id]
let bias_error = abs(ibias/$bias_settled - 1)*100
let out1_error = abs(v(out1)/$out1_settled - 1)*100
let state_error = bias_error
if out1_error > bias_error
  let state_error = out1_error
end
let bias_ua = ibias*1e6
echo "ibias_ua = $&bias_ua"
echo "state_error_pct = $&state_error"

ac dec 50 10k 20G
write tian_v.raw v(gn) i(vtian)
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 10k 20G
write tian_i.raw v(gn) i(vtian)
.endc
.end
