* anthem-reuse lna_feedback alone: current into GN per volt at OUT1, at 4 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lna_feedback.spice
.param vdd=1.8
.csparam vdd={vdd}

* supply and bias
Vdd VDD 0 {vdd}
Vbsf VBSF 0 1.30
Iref VDD VNSINK 50u

* sink reference as in lna_bias, two single fingers of the sink's size
XD0 VNSINK VNSINK 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1 VNSINK VNSINK 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUT1 from the stack's output resistance at mid-rail, GN held at M1's gate bias
Vsrc SRC 0 dc {vdd/2} ac 1
Rsrc SRC OUT1 200
Vgn GN 0 0.85

Vdrain VDD VDDFB 0
Xfb OUT1 GN VBSF VNSINK VDDFB 0 0 lna_feedback

.control
set num_threads=1
op
let source_dc = v(xfb.source)
let isink_ma = i(vdrain) * 1e3
echo "source_dc = $&source_dc"
echo "isink_ma = $&isink_ma"

ac lin 1 4e9 4e9
let gm_ms = 1e3 * mag(i(vgn)) / mag(v(out1))
let follower_gain = mag(v(xfb.source)) / mag(v(xfb.gate))
echo "gm_ms = $&gm_ms"
echo "follower_gain = $&follower_gain"
.endc
.end
