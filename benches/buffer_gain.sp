* anthem-reuse lna_buffer alone: gain from OUT1 into 50 ohm at 4 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lna_buffer.spice
.param vdd=1.8

* supply and bias
Vdd VDD 0 {vdd}
Vbbuf VBBUF 0 1.45
Iref VDD VNSINK 50u
XD0 VNSINK VNSINK 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.29 as=0.58 pd=2.29 ps=4.58
XD1 VNSINK VNSINK 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.29 as=0.58 pd=2.29 ps=4.58

* OUT1 from the stack's output resistance, at mid-rail
Vsrc SRC 0 dc {vdd/2} ac 1
Rsrc SRC OUT1 200

* the block, its own ground through a probe for the sink current, the substrate on ground
Vsink VSSB 0 0
Xbuf OUT1 RFOUT VBBUF VNSINK VDD VSSB 0 lna_buffer

* pad, off-chip coupling capacitor and 50 ohm
Cpad RFOUT 0 100f
Cout RFOUT LOAD 100p
Rload LOAD 0 50

.control
set num_threads=1
op
let sink_ma = i(vsink) * 1e3
let rfout_v = v(rfout)
echo "sink_ma = $&sink_ma"
echo "rfout_v = $&rfout_v"

ac lin 1 4e9 4e9
let gain = db(v(load) / v(out1))
echo "gain_db = $&gain"
.endc
.end
