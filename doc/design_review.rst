Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the
specification and the locked limits, and a second reading of the plan followed. The first cut
was then reviewed once it stood, from its netlists, benches and CI figures and from short runs of
the reviewer's own. This table keeps every failing case that held, what was done about it, and
the test or run that covers it. Rows R1 to R3 come from the second reading, and rows 9 to 15 from
the review of the first cut. Figures in rows 1 to 8 and R1 to R3 come from the schematic leaves
with estimated wire loads, and figures in rows 9 to 15 from the four drawn leaves extracted,
unless a row says otherwise.

The repairs of rows 9 to 15 changed sizes, finger geometry and capacitor arrays, and no block,
stage or bias scheme, so the architecture is the one that the plan's review read and no new
review of it was made.

Rows 16 to 20 come from the review of the signed-off drawn core and its model, and rows 21 to 25
from the review of the plan's three later sections (the package, the low gain setting and the
whole macro). Rows P1 to P6 come from one reviewer who read only the specification and a short
plan of the package repair (the buffer's own rail pair, the isolated sink gate, the ground tie
and the on-chip decoupling), with the figures of the short runs that led to it. That reviewer
worked by hand and made no runs of the project's tools. Figures in rows 16 to P6 come from the
drawn leaves extracted, with lna_ota, lna_bias and lna_decap as schematics.

Rows 26 to 31 come from the review of the landed package fix, which ran the package cases on
copies of the CI decks at every corner. Rows P7 to P13 come from one reviewer who read only the
specification and a short plan of the change that answered them (the package family, the rail
snubbers, the resistance estimates, the noise margin and the model's offset window). That
reviewer worked by hand and with small ngspice decks of its own on idealised cases, and made
no runs of the project's benches. Figures in rows 26 to P13 come from the drawn leaves
extracted, with lna_ota, lna_bias and lna_decap as schematics, in ``signoff sim`` runs of the
project's benches unless a row says otherwise.

Rows 32 to 39 come from the review of the low gain setting by one reviewer who read only the
specification and a short plan of the change (the LOWGAIN decoder, the OUT1 shunt, the RF
switch, and the figures of the first runs with the switches as schematic devices). That reviewer
worked by hand and with small ngspice decks of its own on the kit's switch models, and made no
runs of the project's benches. The fixes quote ``signoff sim`` runs on the drawn leaves
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - SF2 into 50 ohm was budgeted at 5 dB of loss. With 25 to 31 mS, body effect and its own
       output resistance it loses 5.8 to 7.4 dB, so S21 fell to 6.6 to 8.2 dB at the worst corner.
     - critical
     - SF2 runs at 5 mA with its body on its source in an isolated p-well, and Cb is 17 times
       its gate capacitance. It loses 5.4 dB at tt and 6.1 dB at slow and cold in its block
       testbench. S21 is at least 9.3 dB at every corner.
     - Row s21 at every corner. Buffer block testbench ``benches/blocks/buffer_tt.sp``.
   * - 2
     - Every current comes from the beta multiplier, which falls to about half at ss_cold, so
       SF2 sank only 1.75 mA and clipped at 88 mV into 50 ohm.
     - major
     - Current-bounded stages are sized at half their tt current. SF2's sink carries 4.9 mA at
       tt, and its block testbench at slow and cold with half the reference current still gave
       2.45 mA. The bias current is printed at every corner (134 uA at ss_cold against 221 uA
       at tt).
     - Row ip1db at every corner (the model's 1 dB point is lowest at ss_cold, -20.0 dBm).
       Startup bench's ibias_ua at every corner. Planted fault ``tests/faults/sink_ratio.patch``
       (both follower sinks at half their ratio), which ip1db catches at ss_cold.
   * - 3
     - A compression model from third-order coefficients reads 2 to 6.5 dB optimistic on the
       hard clips of this design and never sees the stack's edge.
     - major
     - The model cascades the block curves at 4 GHz: the stack with its feedback from a short
       transient of the whole IP at eight levels with OUT1 read, loaded by the buffer, and the
       buffer alone, driven at OUT1 from the stack's own output impedance. No polynomial is fitted.
     - Row ip1db. Rows model_compression and transistor_compression.
   * - 4
     - With 0.305 V below OUT1 at ss_cold and 1.71 V, a sample 150 mV low leaves too little
       room for the swing at -22 dBm, so the stack set compression.
     - major
     - VCAS is set by a copy of M2 over a resistor whose drop tracks Vdsat, which puts M1's
       drain at 0.21 V at tt, 66 mV above its Vdsat. The stack offset is 89 mV over 3 sigma at tt.
     - Rows stack_offset and ip1db, the model shifting OUT1 to both ends of each corner's
       3-sigma window. The crossing runs (``doc/crossings.md``).
   * - 5
     - 82 runs of about a minute each would take 82 minutes on two cores, and a tone from
       power-up holds the step near 10 ps for microseconds.
     - major
     - The function bench keeps a 10 ns step through power-up and switches its tone on at
       6 us, where an unconnected pulse forces 10 ps steps. It takes about 15 s a corner.
     - The time of the whole of ``.ci/run``, recorded in the README.
   * - 6
     - The noise of RF was budgeted at 0.4 dB, but at match it adds about 0.19 to the noise
       factor, and SF1 adds about 0.1 more through RF.
     - minor
     - Budget kept as noise-factor contributions. NF was then 4.43 dB at tt and 5.33 dB at ss_hot
       at the top of the band. Row 9 closed it.
     - Rows nf and nf_stretch.
   * - 7
     - The RF loop has two high-pass corners. At ss_cold its low crossing near 2.4 MHz had
       59 degrees and 3 dB of peaking, below the 0.1 GHz where K and mu are swept.
     - minor
     - Cfb with the 20 kohm at GN is the dominant corner (3.4 MHz), and Cs with the 300 kohm
       SF1 gate resistor sits 13 times lower. The least margin is 85 degrees, over both
       crossings, at every corner.
     - Row rf_loop_pm, swept from 10 kHz to 20 GHz at every corner.
   * - 8
     - The signal-path figure joined Cn and Cp, which would tie GN to GP and draw about 12 mA.
     - minor
     - GN and GP are separate nodes, each with its own 20 kohm res_high_po to VBN or VBP.
     - Row power at tt (26.4 mW) and the schematic of lna_input.
   * - R1
     - The loop benches are AC runs from an operating point. Where that point is the
       zero-current state, the loop gain stays below 1 and the bench prints 180 degrees, so a
       loop with little margin could ship with every row met.
     - major
     - Each loop bench runs its own power-up transient first and prints how far its operating
       point lies from that settled state, and the loop gain's peak is held well above 1. With
       the start-up kick miswired, the power-up stays dead while the operating point finds the
       live state, and the old replica_loop bench still read 66 degrees.
     - Rows replica_loop_state, replica_loop_live, rf_loop_state and rf_loop_live at every
       corner. Planted fault ``tests/faults/startup_kick.patch``.
   * - R2
     - Mismatch was run only at tt, but the stack's output resistance, and so its offset, is
       larger at ss_cold. Compression at ss_cold judged with the tt offset can pass while the
       stack clips.
     - major
     - The mismatch bench runs 30 samples at every corner. The model shifts OUT1 to both ends of
       its own corner's window (mean less and plus 3 sigma, -111 and +127 mV at ss_cold on the
       extracted leaves, -89 and +96 mV at tt), read from the project's rows model_offset_tt
       to model_offset_ff_hot, which hold the mismatch run inside that window. Since row 29
       the model shifts OUT1 to -150 and +150 mV at every corner, the limits of stack_offset.
     - Row stack_offset at tt and the project's row stack_offset_corners at the other four
       corners. Row ip1db.
   * - R3
     - The model's check against the transistors compared absolute gain at -22 dBm within
       1 dB, which passes when the small-signal error and the compression error cancel, even
       with the transistors past their 1 dB point.
     - major
     - The check compares compression, each side's gain at -22 dBm less its own gain at
       -40 dBm with the same OUT1 shift, within 0.3 dB at both ends of the window, and holds the
       transistors' own compression to 1 dB. The largest difference is 0.06 dB (ss_cold), and
       the transistors lose 0.61 dB there.
     - Rows model_compression and transistor_compression at every corner.
   * - 9
     - The noise figure missed at the hot corners: 5.33 dB at ss_hot and 5.55 dB at ff_hot, at
       4.9 GHz. M1 and M3 made half the added noise and the buffer's sink and follower a quarter,
       and raising SF1's current could not close it.
     - critical
     - M3 is 64 fingers of 4 um (256 um, from 400 um), so its gate capacitance falls faster than
       its gm. Both follower sinks and their reference are 1 um long, which halves their gm per
       milliampere. CF is 40 fF, Cn and Cp are 2 pF each, and the drawn input stage keeps the
       gate nets' capacitance low. The schematic gives 4.37 dB at ff_hot and the extracted
       leaves 4.74 dB (3.79 dB at tt, which meets the stretch row).
     - Row nf at every corner, ff_hot included. The notes "Noise figure over 5 dB at the hot
       corners" and "Gate-net capacitance held up by the gate bars".
   * - 10
     - ff at 1.71 V and 85 C with high resistors was worse than every corner that CI ran (NF
       5.55 dB, least S21 9.10 dB, S11 -9.79 dB).
     - major
     - The crossing is the locked corner ff_hot, in CI. The other crossings (ss -40 C with low
       resistors, ff 85 C with nominal ones, sf and fs at -40 C and 85 C, ff -40 C at 1.89 V with
       high resistors) were run once with the sparam, function and startup benches, on the
       schematic before drawing and again on the extracted leaves. Neither run missed a row.
     - Every row at ff_hot. ``make crossings`` and its record, "Crossings of the
       specification's ranges".
   * - 11
     - Gate resistance is invisible to sign-off (rgatemod = 0, capacitance-only extraction).
       M1 and M3 contacted at one end had about 9 ohm, which cost 0.39 dB of NF at ss_hot.
     - major
     - Every finger of M1, M2 and M3 is 4 um long and contacted at both ends, through merged
       gate bars (the generator alone contacts short gates at one end). By hand from the kit's
       high-corner poly and licon figures, each device has 4.1 ohm, bars included (2.8 ohm
       typical). A sparam run of the schematic at ff_hot with 3.8 ohm in series with each gate
       gave 4.56 dB before drawing; the same estimate on the extracted lna_input, one resistor a
       finger, is recorded at every corner.
     - ``make gate-resistance`` and its record, "Gate resistance of M1 and M3". The note
       "Short gates contacted at one end".
   * - 12
     - OUT1's capacitance budget was nearly spent: 50 fF more dropped least S21 at ss_cold from
       9.35 to 8.76 dB.
     - major
     - The narrower M3 and the smaller CF bought back the band top. Before drawing, a run with
       60 fF more on OUT1 and 17 fF from OUT1 to GP gave a least S21 of 10.13 dB (ss_cold). OUT1's
       drain buses run on metal3 away from the gate bars, its columns keep metal only under their
       bus, and the drawn stage puts 37 fF of wiring on OUT1. The extracted least S21 is 10.53 dB.
       With the estimated resistance of the trimmed drain columns added by hand, lna_input's own
       row reads 13.95 dB at ss_hot against the 14.07 dB that sign-off sees.
     - Row s21 on the extracted leaves at every corner. lna_input's row stack_gain, and the
       planted layout fault ``tests/faults/out1_detour.patch`` that it catches.
   * - 13
     - The replica copies the stack only if both see the same rails: OUT1 moves 15 mV per mV
       between the leaves' VSS, and the leaves are extracted apart.
     - major
     - The replica's rails tie to the stack's own ports, one point each, and the bias diode M1D
       sits among M1's fingers on M1's own VSS strap. lna_core carries the estimated rail
       resistances (0.33 ohm for the stack, 1.3 ohm for the replica), and the replica's source
       and drain columns are drawn by the same procedure as the stack's, so that the per-finger
       contact and li resistance matches too. At ss_cold the 3-sigma stack offset is 127.1 mV with
       the rails and 132.8 mV without them.
     - Row stack_offset_corners at ss_cold (once model_offset_ss_cold), run with the rail
       resistances in lna_core.
   * - 14
     - The kit's generator draws a MIM of at most 30 um a side, so 45 um and 31.5 um capacitors
       could not be drawn as one device.
     - minor
     - Every large MIM is an array of 1 pF units (22.5 um) in the schematic and the layout: Cn
       and Cp two each, Cbn and Ccas four each, Cs and Cfb two each. Bottom plates sit on IN (Cn,
       Cp), OUT1 (Cs, Cb), GN (Cfb), SOURCE (CF) and VSS (Cbn, Ccas). Magic counts each MIM's top
       plate over its bottom plate a second time, about 4 % of every capacitor, which moves no
       row by more than 0.02 dB.
     - LVS of each drawn leaf. The note "Every MIM counted twice in extraction".
   * - 15
     - SF2's body on its source needs an isolated p-well, whose junctions hang on RFOUT and VDD
       and were not in the schematic.
     - minor
     - SF2 sits in a p-well inside deep n-well, with p-well ties on RFOUT and the n-well ring on
       VDD. The extracted netlist keeps only an area term of that junction (15.8 fF from RFOUT to
       VDD), so lna_core adds the kit's diode sky130_fd_pr__model__parasitic__diode_pw2dn with
       the drawn area (131.8 um2) and perimeter (47.36 um), about 48 fF at tt's bias. The area
       term is then counted twice, which errs on the safe side.
     - Row s21 and the printed S22 on the extracted buffer. lna_buffer's row buffer_gain.
   * - 16
     - Stability held only on an ideal ground. With VSS on the ports' ground through 100 pH, K
       fell to 0.43 and mu to 0.80 near 10 GHz. On the package model with one rail pair, four
       ground pins, two supply pins and 20 pF of on-chip decoupling, K was 0.75 at 8.1 GHz (tt).
     - critical
     - A bench ``package`` holds the package model. Short runs found the loop: the output
       current leaves through SF2's drain, the decoupling closes it to VSS, and it returns
       through M1's ground pins. The buffer now has its own rail pair (VDDB, VSSB, one pin
       each, its sink in an isolated p-well), its sink's gate takes VNSINK through 20 kohm, a
       100 ohm tie damps the core's rails, and lna_decap holds 19.8 pF (core) and 10.8 pF
       (buffer) of MIM with 1 ohm each. The one rail pair was unstable with no common ground
       inductance at four corners; the split design kept K and mu above 1 up to only 20 pH
       (ff_cold) of common ground inductance. Rows 26 and 27 took that margin further.
     - Rows package_k, package_mu (0.1 to 10 GHz), package_k_20g and package_mu_20g at every
       corner. Planted faults ``buffer_rails.patch`` and ``ground_tie.patch``. The record
       "Common ground inductance". The notes "K below 1 on the package model with one rail
       pair", "Buffer sink modulated by its own ground" and "Both rail domains ringing on their own
       pins".
   * - 17
     - The compression model reads the stack's curve from the same whole-IP transient that it
       is held to, so a fault in the stack's path cannot show on model_compression.
     - major
     - The stack's curve comes from a block transient of the input stage with its feedback,
       driven at IN from the input network's Thevenin equivalent at 4 GHz and loaded by the
       real buffer into 50 ohm, at both ends of the offset window. The whole IP keeps only a
       short transient at -40 dBm and the judged level, which model_compression and
       transistor_compression read. The model runs in both gain settings.
     - Rows ip1db, model_compression and transistor_compression at every corner, and the
       project's rows ip1db_lowgain, model_s21_lowgain and model_compression_lowgain. Planted
       fault ``tests/faults/follower_levels.patch`` (R2 of the follower gate levels at the
       kit's next width, so VBSF sits low), which ip1db catches at ss_hot.
   * - 18
     - The noise margin at ff_hot was 0.26 dB extracted, and 0.09 dB with the gate resistance
       of M1 and M3 alone. The other gates and every contact were not counted.
     - major
     - The gate, contact and local-metal resistance of M1, M2, M3, SF1, SF2 and both sinks is
       estimated from the drawn geometry and each corner's kit figures and added finger by
       finger. Three attempts followed: the cascode node's columns contacted over their height
       with VCAS on via arrays, the stack's current up an eighth, and the VCAS leg raised to
       4.25 units, where the model's offset windows stop it. The noise figure at ff_hot is
       4.63 dB extracted and 5.54 dB with every estimate, against an aim of 4.7 dB, so the aim
       is missed. With every estimate the least S21 at ss_cold is 7.11 dB, below the
       specification's 8 dB, while the extracted leaves give 10.79 dB. The contact figures may
       count part of the models' own rdsw a second time.
       Row 28 replaced these estimates, and row 29 took the noise figure further.
     - Row nf on the extracted leaves, and the rows of row 28. The notes
       "Noise figure over 5 dB with the contact resistances counted", "Cascode bias held by the
       offset windows" and "Resistance runs settling with SF2 off".
   * - 19
     - mu was least at 10 GHz, the top of the sweep, and still falling there.
     - minor
     - The package bench sweeps to 20 GHz in 10 MHz steps and its rows cover it. The ground
       sweep's record sweeps to 40 GHz with every resistance estimate and estimated routes.
     - Rows package_k_20g and package_mu_20g. The record "Common ground inductance".
   * - 20
     - Faults of use: an empty HOME made the Makefile write /.xschem, the install step had no
       venv, ``make sim`` did not say where its Touchstone file lands, the grid missed the band
       edges, "3 sigma" stood for mean plus 3 sigma, and lna_input's own bench loaded OUT1 with
       a bare 100 fF and ideal bias.
     - minor
     - xschem runs with a HOME under build/ when HOME is empty, unset or not writable. The
       README installs into a venv. ``make sim`` prints the Touchstone path. The sparam bench
       sweeps 0.1 to 10 GHz in 10 MHz steps, so 3.1 and 4.9 GHz are grid points. The wording is
       mended. lna_input's bench loads OUT1 with the followers' leaves as lna_core joins them
       and takes every bias from lna_bias, which gives 14.19 dB at ss_cold against 14 dB.
     - The README's commands run once in a fresh clone with an empty HOME. A test that the
       Touchstone grid holds both band edges. lna_input's row stack_gain.
   * - 21
     - The low gain setting's switches would spend the high setting's noise margin.
     - critical
     - Comes with the low gain setting. Row 18 leaves no margin for them once the estimates
       are counted.
     - Open, with the low gain setting in ``signoff/pending``.
   * - 22
     - A 10 dB noise target for the low setting has no margin.
     - major
     - The plan's target is 12 dB. Comes with the low gain setting.
     - Open, with the low gain setting.
   * - 23
     - The package model put the pads on the board's ground and assumed the output current
       returns through SF2's supply pin.
     - major
     - The package bench puts RFIN's pad on VSS and RFOUT's on VSSB, the grounds that they
       face, and the decoupling is on chip. The short runs traced the output current through
       the decoupling, as row 16 says.
     - Rows package_k and package_mu, and row P3.
   * - 24
     - A flat extraction of the whole macro has no instance boundary for the loop benches or
       the model.
     - critical
     - Comes with the whole macro, which is not drawn yet.
     - Open.
   * - 25
     - A connections-only macro schematic drops the rail resistances and the well junctions.
     - major
     - Comes with the whole macro. The estimates stay in lna_core, which now also holds the
       sink's well and both deep n-wells.
     - The mismatch rows with the rail estimates in lna_core.
   * - P1
     - The rows stopped at 10 GHz, while some of the modes that the repair removed sit above
       it (16 GHz in the core's rails alone).
     - major
     - Rows to 20 GHz on the package bench, and a planted fault that leaves the tie out, which
       the corrected bench already catches below 10 GHz (K -0.54 at tt).
     - Rows package_k_20g and package_mu_20g. ``tests/faults/ground_tie.patch``.
   * - P2
     - A sweep that stops at 20 GHz can miss a mode just above it at the low-capacitance
       corners, and the netlist holds no gate resistance or route inductance there.
     - minor
     - The ground sweep's record runs the package bench to 40 GHz with every resistance
       estimate and estimated routes at every corner.
     - The record "Common ground inductance".
   * - P3
     - A bond pad couples to the substrate, which is VSS, unless a shield on VSSB lies under
       it. The bench puts RFOUT's pad on VSSB.
     - major
     - With RFOUT's pad on VSS instead, a run of the package bench at every corner gave K at
       least 1.60 and mu at least 1.28 to 10 GHz, and K at least 1.12 and mu at least 1.17 to
       20 GHz, so the IP holds either way. The datasheet lets the integrator choose.
     - That run, and the rows on the bench as it stands.
   * - P4
     - A discharge between the two ground pins has only the 100 ohm tie to cross, which a
       narrow poly resistor cannot carry, and the sink's gate oxide would see the difference.
     - major
     - Anti-parallel diodes (pw2nd, 25 um2) between VSS and VSSB sit beside the tie in
       lna_decap and are in every run. The rail clamps of each pair are the pad ring's, as the
       datasheet says. No DC run of the diodes' leakage was made; the two grounds sit within a
       millivolt.
     - The package rows with the diodes in place.
   * - P5
     - The board conditions were not stated, so a user could leave VSSB open or feed VDD and
       VDDB through one shared trace.
     - minor
     - The datasheet states the integration condition: both supplies from one 1.8 V rail, each
       with its own pin and board decoupling, and every ground pin returned. Runs with VSSB
       open or with a shared supply trace were not made.
     - The datasheet's integration section.
   * - P6
     - lna_decap, a schematic, leaves out its MIM bottom plates' coupling to the substrate.
     - minor
     - lna_top carries an estimated 70 fF from VSSB to VSS for the buffer decoupling's plates.
       The core decoupling's plates sit on its own ground through 1 ohm. Since row 26 every
       plate sits on a ground, and the buffer's five footprints give 82 fF (row 27).
     - The package rows.
   * - 26
     - The package rows held only at the nominal package. 150 pH more common ground took K to
       -0.49 at 1.15 GHz (tt), and both supply pins on 1 nH of shared trace to -0.33 at 1.13 GHz
       (tt). Each rail's decoupling rang against its pins near 1 GHz with a Q near 7 (core) and
       11 (buffer), where the IP has more gain than in its band.
     - critical
     - lna_decap damps each rail near its characteristic impedance with series units of
       res_high_po (101 ohm each, heads in the kit's model) and MIM beside a few plain units:
       8.4 ohm and 21.6 pF on the core's rail, 12.6 ohm and 14.4 pF on the buffer's. The tie is
       a res_high_po of 101 ohm. Gain below the band was not cut; S21 at 1.2 and 2.4 GHz is
       printed as a record and the aim stands in ``signoff/pending``. The largest common ground
       inductance with K and mu above 1 to 20 GHz is now 194 pH (ff_cold).
     - Rows package_ground_k, package_ground_mu, package_supply_k and package_supply_mu (0.1 to
       20 GHz, every corner). Planted fault ``snubber_short.patch``. The record "Common ground
       inductance". The note "K below 1 near 1.1 GHz on the package family".
   * - 27
     - With every estimate and 150 pH and 0.3 ohm more at every pin, K was -1.00 at 8.6 GHz at
       ss_cold.
     - critical
     - That run stood on the false operating point of row 28. With the estimates lumped and
       checked, the first snubbed decoupling gave 0.97 near 10 GHz at ff_cold, because the
       buffer decoupling's plates couple VSSB to the core's substrate and carry part of the
       output current's return into M1's ground. The input's own ground pin was tried in
       lna_core alone (ff_cold 0.90 to 0.99 without the estimates) and not taken. The buffer's
       series units stack a cap_mim_m3_2 over each cap_mim_m3_1, which halves the plates to
       82 fF, and K is now at least 1.07 in the routes case. The margin to more VSSB to VSS
       capacitance is small (row P7).
     - Rows package_routes_k and package_routes_mu (0.1 to 20 GHz, every corner, with the
       estimates). The note "K below 1 near 10 GHz from the buffer decoupling's plates".
   * - 28
     - The resistance records rested on a point that broke Kirchhoff's current law at RFOUT and
       counted the models' own contact resistance a second time.
     - major
     - The estimates count only each gate, the metal, vias and li above the diffusion contacts
       and the extra of a partly contacted column, lumped per device. Every run with them is
       refused unless the supply current is within 1 %, OUT1 and RFOUT within 10 mV, and the
       currents at RFOUT balance, against the same deck without them.
     - The estimates bench with the specification's S21, S11, NF, K and mu limits and its
       operating-point rows at every corner. ``tests/test_estimates.py``. The record "Gate,
       contact and local-metal resistance".
   * - 29
     - The noise margin at ff_hot was about 0.05 dB with the gates' resistance, and the
       model's offset windows held back the cascode bias.
     - major
     - With the honest estimates the noise figure at ff_hot was 5.25 dB. The links between M1's
       and M2's straps took rows of seven via2, and the cascode bias resistor went from 3.75 to
       7 kohm, which gives 4.84 dB with the estimates. The aim of 4.7 dB is missed after three
       recorded attempts and stands in ``signoff/pending``. The model's compression runs take
       OUT1 to -150 and +150 mV at every corner, and its rows model_offset_* are gone.
     - Row est_nf at every corner. Rows ip1db, model_compression, transistor_compression and
       stack_offset_corners. The notes "Noise figure above 5 dB with the honest resistance
       estimates" and "Noise figure aim with the estimates".
   * - 30
     - The leaf schematics were net-label grids, and three were typed out by a schematic writer.
     - major
     - Every leaf is drawn by hand in xschem with wires, the writer is gone, and the faults that
       patched it patch the sheets. Each netlist stayed device for device the same.
     - Each leaf's LVS. ``make sheets`` and the sheets in the datasheet.
   * - 31
     - The README's and the datasheet's results came from a run of an older design.
     - minor
     - Both tables and the plots are regenerated from the final CI run and name it.
     - The results tables' own line naming their run.
   * - P7
     - The VSSB to VSS capacitance counts only the decoupling's plates (82 fF). A VSSB pad, a
       shield under RFOUT's pad or VSSB routes over the core would add to it, and the routes
       case crosses K = 1 at about 102 fF (tt, 9.5 GHz).
     - major
     - Confirmed in the routes bench with the estimates: 97 fF gave K 1.017 and 102 fF 1.001
       at tt, 107 fF 0.999 at ff_cold. A tie of two 101 ohm in parallel raised the routes case
       but took the ground case to 0.99 at ff_cold, and a second VSSB pin takes one of the
       core's, which made it worse in an earlier run. The datasheet states the limit, and the
       drawn macro must give the real figure.
     - Listed in ``signoff/pending`` (package_coupling). The note on the plates' coupling.
   * - P8
     - The operating-point check cannot catch a wrong estimate: gates carry no DC and the
       servo absorbs drain drops. An idealised SF2 shows a negative real gate impedance at
       10 GHz that twice its gate estimate would hide.
     - major
     - The check guards the solver's point, not the figures. The figures have tests by hand
       from the kit's numbers (M3's drain and SF2's gate at the high corner), tight enough to
       catch a factor of 2, and the cut counts are checked against the drawn GDS. A bench of
       each gate's real impedance was not built.
     - ``tests/test_estimates.py``. The gate-impedance bench is not built.
   * - P9
     - Raising VCAS takes headroom from M2, so with OUT1 150 mV low M2 may reach its edge at
       -22 dBm at ss_cold.
     - major
     - The model shifts OUT1 to -150 and +150 mV at every corner. It gives an input P1dB of
       -20.4 dBm at ss_cold and -21.2 dBm at ss_hot, both at the low end, and the transistors
       lose at most 0.77 dB at -22 dBm (ss_hot).
     - Rows ip1db, model_compression and transistor_compression at every corner.
   * - P10
     - Thirty samples bound 3 sigma loosely: 124.5 mV measured at ss_cold may be 159 mV in
       truth at 95 % confidence.
     - minor
     - The stack_offset limits and the sample count are the locked row's, and the model's
       window is taken from them. Not changed.
     - Rows stack_offset and stack_offset_corners.
   * - P11
     - The 20 GHz rows judge a netlist without route inductance or non-quasi-static effects,
       where both ports are nearly lossless and K tends to 1.
     - major
     - The rows to 20 GHz are the project's, as the package family asks, and the specification's
       rows stay at 10 GHz. The routes case with the estimates and the inter-leaf routes is
       recorded to 40 GHz, where K and mu come to 0.98 to 1.01. A node-impedance bench was not
       built.
     - The record "Common ground inductance".
   * - P12
     - The snubbers' stated Z0 (7.7 and 11.8 ohm) belonged to the old capacitances.
     - minor
     - The sheet and the note give 6.9 and 9.6 ohm for 25.2 pF and 16.2 pF. The reviewer's own
       rail runs found every rail damped (Q at most 1.06, and 1.69 for the shared-trace mode at
       0.65 GHz, low resistors and -40 C).
     - The package family's rows.
   * - P13
     - The added benches cost about 7.5 core-minutes.
     - minor
     - The whole of ``.ci/run`` is timed, and the README records it.
     - The README's CI time.
   * - 32
     - The high setting's stack gain at ff_hot (lna_input's own row, 14.7 dB) rested on a credit
       from the gate resistor's new poly that the kit model does not give, so it would fall to
       about 14.62 dB.
     - critical
     - Confirmed: 14.63 dB with the first switch. The row's bench also showed that a floating X
       gives 14.68 or 14.83 dB by the sign of a 1e-18 V offset, because the model swaps the off
       switch's drain and source at zero volts. The switch is now low-Vt at 28 um, X is held at
       VDD through 100 kohm from LGB while the switch is off (no DC current in either setting),
       and the IBN mirror has 15 + code units. The row gives 14.90 dB at ff_hot.
     - Row stack_gain of lna_input at every corner. The note "Stack gain with the switches off".
   * - 33
     - MRF's on-resistance follows FB's DC level, which the plan did not give, and rises fast
       above 0.6 V at ss_cold.
     - major
     - FB sits at SF1's source, 0.45 V at ff_hot. The low setting's S11 is -9.3 dB at worst
       (ff_cold) and its S21 spread is 4.9 dB across the corners.
     - Rows low_s11, low_s21_min and low_s21_max at every corner.
   * - 34
     - MSH spans 17.7 to 42.4 ohm over the corners, and a few ohms of layout in the shunt path
       would use up the low setting's margin at ss_hot.
     - major
     - MSH is low-Vt at 28 um, under Csh with one metal3 stub to the plate. Extracted, the low
       setting's S21 spans -1.53 dB (ff_cold) to 3.42 dB (ss_hot). The resistance of that path
       is not extracted.
     - Rows low_s21_min and low_s21_max at every corner.
   * - 35
     - Nothing supports the input P1dB of -14 dBm in the low setting.
     - major
     - The model runs in the low setting from block runs in that setting (the bench
       ``model_lowgain``), MRF and all, and is held to a short transient of the whole IP at
       -14 dBm. In ``signoff sim`` runs at every corner the input P1dB is -8.5 dBm at worst
       (ss_hot) and the model's compression is within 0.13 dB of the transistors'.
     - Rows ip1db_lowgain, model_s21_lowgain and model_compression_lowgain at every corner.
   * - 36
     - MRF puts about 9 fF on FB, and X about 17 fF, so OUT1 sees about 42 fF before routes.
     - minor
     - The drawn leaf's extraction at 4 GHz with the first switch gave 43 to 48 fF on OUT1 and
       about 10 fF on FB. X now sits at VDD, which lowers the switch's junction share.
     - Row stack_gain, and the high setting's S21 and NF rows.
   * - 37
     - With X floating in the high setting, a large swing can pump it positive, and asserting
       LOWGAIN would then step OUT1.
     - minor
     - X never floats: 100 kohm from LGB holds it at VDD while the switch is off. The bench
       ``setting`` moves LOWGAIN both ways with 1 ns edges and holds OUT1 within 20 mV from 2 us.
     - Rows setting_out1_up and setting_out1_down at every corner.
   * - 38
     - An open LOWGAIN pin leaves the setting undefined.
     - minor
     - Not changed in the circuit, because a resistive pull would draw current in one of the
       settings. The README and the datasheet require the pin to be driven.
     - The ports tables.
   * - 39
     - The low setting's stability is not given on the package model, where Csh can resonate
       with the ground pins near 1.3 GHz.
     - minor
     - The bench ``package_low`` runs the nominal package in the low setting at every corner:
       K at least 2.02 and mu at least 1.21 (ff_cold).
     - Rows low_package_k and low_package_mu.
   * - 40
     - Package K and mu were never run at the crossings; at ss_cold_res_low the 150 pH ground
       and routes cases fall below 1 near 10 GHz.
     - major
     - Not fixed; both stand in the pending list.
     - ``make crossings``, outside CI.
