* lna_core: the four drawn leaves of anthem-reuse
.include ../build/lna_input.spice
.include ../build/lna_feedback.spice
.include ../build/lna_buffer.spice
.include ../build/lna_replica.spice

.subckt lna_core IN RFOUT VREP VBP IBN VCAS VBSF VBBUF VNSINK VDD VSS
Xinput IN GN GP OUT1 IBN VBN VBP VCAS VDD VSS lna_input
Xfeedback OUT1 GN VBSF VNSINK VDD VSS lna_feedback
Xbuffer OUT1 RFOUT VBBUF VNSINK VDD VSS lna_buffer
Xreplica VREP VBN VCAS VBP VDD VSS lna_replica

* wiring between leaves, estimated for short upper-metal routes
Cwire_gn GN VSS 10f
Cwire_out1 OUT1 VSS 20f
Cwire_rfout RFOUT VSS 15f
Cwire_vbn VBN VSS 10f
Cwire_vcas VCAS VSS 10f
Cwire_vbp VBP VSS 10f
.ends lna_core
