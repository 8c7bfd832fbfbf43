Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the
specification and the locked limits, and a second reading of the plan followed. This table
keeps every failing case that held, what was done about it, and the test or run that covers
it. Rows R1 to R3 come from the second reading. Figures quoted as measured come from the
schematic leaves with estimated wire loads.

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
     - Row ip1db (pending, the model is not built). Startup bench's ibias_ua at every corner.
   * - 3
     - A compression model from third-order coefficients reads 2 to 6.5 dB optimistic on the
       hard clips of this design and never sees the stack's edge.
     - major
     - The model will cascade block large-signal curves at 4 GHz. Not built yet.
     - Row ip1db and the model's own transistor row, both pending.
   * - 4
     - With 0.305 V below OUT1 at ss_cold and 1.71 V, a sample 150 mV low leaves too little
       room for the swing at -22 dBm, so the stack set compression.
     - major
     - VCAS is set by a copy of M2 over a resistor whose drop tracks Vdsat, which puts M1's
       drain at 0.21 V at tt, 66 mV above its Vdsat. The stack offset is 89 mV over 3 sigma at tt.
     - Rows stack_offset and ip1db (pending). The crossing runs (pending).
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
     - Budget kept as noise-factor contributions. NF is 4.43 dB at tt and 5.33 dB at ss_hot at
       the top of the band, so the row is still open, with SF1's current as the first lever.
     - Rows nf (pending at ss_hot) and nf_stretch.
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
     - The mismatch bench is also run at ss_cold, where the 3-sigma stack offset is 120 mV
       against 89 mV at tt (30 samples each). The model must use each corner's own offset.
       The model is not built yet.
     - The project's row stack_offset_ss_cold. The model (pending).
   * - R3
     - The model's check against the transistors compared absolute gain at -22 dBm within
       1 dB, which passes when the small-signal error and the compression error cancel, even
       with the transistors past their 1 dB point.
     - major
     - The check will compare compression, each side's gain at -22 dBm less its own
       small-signal gain with the same offset, within about 0.3 dB, and hold the transistors'
       own compression to 1 dB. The model is not built yet.
     - The model's own row (pending).
