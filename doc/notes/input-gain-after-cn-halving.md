# Stack gain short at ss_hot after halving Cn and Cp

## What failed

With Cn and Cp cut to two 1 pF units each and the first pass's wiring, the stack_gain row gave 13.64 dB at ss_hot against at least 14 dB.

## Cause

The change costs 0.58 dB at ss_hot on the schematic alone (15.03 to 14.45 dB), because the divider from IN to each gate now has 2 pF against about 0.4 pF of gate. That leaves 0.45 dB for the wiring, which took about 0.8 dB in the first pass. Adding capacitance to the extracted netlist at ss_hot shows where it goes: every femtofarad from OUT1 to an AC ground (VDD, VSS, VCAS, GP) costs 0.020 dB, while OUT1 to NX costs only 0.003 dB, because NX follows OUT1 through the cascode. A femtofarad from GN or GP to ground costs less than 0.002 dB.

## Fix

OUT1 went from 64 fF to 37 fF:

- OUT1 is joined at both row ends instead of by eight metal3 links through the gate bars.
- Each drain column takes a via1 and via2 stack straight to a metal3 bus 0.34 um high, and the metal2 straps are gone.
- The li and contacts of the drain columns are cut back, to 1.35 um with four contacts in M3 and to 2.03 um with six contacts in M2. The diffusion carries the current over the rest of the column.

The row now gives 14.07 dB at ss_hot.

The shorter drain columns add series resistance that the capacitance-only extraction does not see. From the kit's contact and diffusion values (600 ohm per p+ licon, 789 at the high corner, and 197 ohm/sq of p+) we estimate about 7 ohm at M3's drains (9 ohm at the high corner) and 1.4 ohm at M2's (2.1 ohm), lumped over each row. With these resistors added to the extracted netlist, ss_hot gives 13.95 dB, because the drain junctions now sit behind a resistance. Full-height drain columns with the same wiring give 13.75 dB on the same estimate, so the trim is a real gain.

The drop across M3's drain resistance does move the operating point. At a fixed VBP, OUT1 falls by 42 mV more at ss_cold than with full-height columns. The replica's columns are therefore drawn by the same `column` calls as the stack's (the procedure moved to layout/lib.tcl), so that M3R and M2R see the same drop and the replica loop takes it out.
