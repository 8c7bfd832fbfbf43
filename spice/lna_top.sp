* lna_top: anthem-reuse LNA with its bias, replica OTA and gate inductor
.include lna_core.sp
.include ../build/lna_ota.spice
.include ../build/lna_bias.spice
.include ../build/lna_decap.spice

.subckt lna_top RFIN RFOUT VDD VSS TRIM2 TRIM1 TRIM0 VDDB VSSB LOWGAIN
* Lg sits outside the drawn core and stays a model: 1.6 nH with its loss for Q 8 at 4 GHz
Lg RFIN LG 1.6n
Rlg LG IN 5.027

Xcore IN RFOUT VREP VBP IBN VCAS VBSF VBBUF VNSINK VDD VSS VDDB VSSB LOWGAIN lna_core
Xota VREP VBP VTAIL VDD VSS lna_ota
Xbias TRIM2 TRIM1 TRIM0 IBN VCAS VBSF VBBUF VNSINK VTAIL VDD VSS lna_bias

* The buffer has its own rail pair, so that the output current does not return through the
* core's ground pins. Each pair is decoupled on chip to itself alone.
Xdecap VDD VSS VDDB VSSB lna_decap

* The buffer decoupling's five metal3 bottom plates (one plain unit and four stacked snubber
* units) sit on VSSB over the core's substrate: about 917 um2 and 121 um of edge a unit at
* 12.37 aF/um2 and 40.99 aF/um, the kit's Magic figures.
Cplate_vssb VSSB VSS 82f

* DTIEA's isolated p-well on VSSB (9 x 9 um) in a deep n-well on VDDB (11 x 11 um), from the kit's
* well diodes, since lna_decap is a schematic
Xtiewell VSSB VDDB sky130_fd_pr__model__parasitic__diode_pw2dn area=81 perim=36
Xtiednw VSS VDDB sky130_fd_pr__model__parasitic__diode_ps2dn area=121 perim=44

* bias and loop routes, estimated
Cwire_in IN VSS 15f
Cwire_vrep VREP VSS 10f
Cwire_ibn IBN VSS 20f
Cwire_vbsf VBSF VSS 20f
Cwire_vbbuf VBBUF VSS 20f
Cwire_vnsink VNSINK VSS 30f
Cwire_vtail VTAIL VSS 10f
.ends lna_top
