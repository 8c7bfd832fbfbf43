* lna_core: the four drawn leaves of anthem-reuse
.include ../build/lna_input.spice
.include ../build/lna_feedback.spice
.include ../build/lna_buffer.spice
.include ../build/lna_replica.spice

.subckt lna_core IN RFOUT VREP VBP IBN VCAS VBSF VBBUF VNSINK VDD VSS VDDB VSSB LOWGAIN
Xinput IN GN GP OUT1 IBN VBN VBP VCAS VDDS VSSS lna_input
Xfeedback OUT1 GN VBSF VNSINK VDD VSS LOWGAIN lna_feedback
Xbuffer OUT1 RFOUT VBBUF VNSINK VDDB VSSB VSS lna_buffer
Xreplica VREP VBN VCAS VBP VDDR VSSR lna_replica

* Rails of the stack and its replica. Extraction is capacitance only, so the drawn source buses
* are estimated here: the stack's from its ports to M1's and M3's sources, lumped over the row,
* and the replica's through its own straps and vias plus 20 um of metal4 from its tie point,
* which is the stack's own port.
Rstack_vdd VDD VDDS 0.33
Rstack_vss VSSS VSS 0.33
Rreplica_vdd VDDS VDDR 1.3
Rreplica_vss VSSR VSSS 1.3

* SF2's isolated p-well on RFOUT against its deep n-well on VDDB. Extraction keeps only an area
* term of this junction (15.8 fF), so the kit's diode is added with the drawn area and perimeter.
Xpwell RFOUT VDDB sky130_fd_pr__model__parasitic__diode_pw2dn area=131.8 perim=47.36

* The sink's isolated p-well on VSSB, and both deep n-wells on VDDB against the core's substrate,
* added the same way. The deep n-wells are the only capacitance from the buffer's supply to the
* core's ground.
Xsinkwell VSSB VDDB sky130_fd_pr__model__parasitic__diode_pw2dn area=1092.6 perim=149.5
Xsinkdnw VSS VDDB sky130_fd_pr__model__parasitic__diode_ps2dn area=1250.8 perim=157.7
Xfollowerdnw VSS VDDB sky130_fd_pr__model__parasitic__diode_ps2dn area=184.8 perim=55.6

* wiring between leaves, estimated for short upper-metal routes
Cwire_gn GN VSS 10f
Cwire_out1 OUT1 VSS 20f
Cwire_rfout RFOUT VSS 15f
Cwire_vbn VBN VSS 10f
Cwire_vcas VCAS VSS 10f
Cwire_vbp VBP VSS 10f
.ends lna_core
