# Guard-ring ties land on the strip's middle

## What failed

The first drawing of the low-gain switches in lna_feedback had three met1.2 errors at MRF's guard ring. MRF's ring was tied to the top sink row's ring by a metal1 jumper drawn level with MRF's bottom gate bar, and the jumper ended 0.08 um short of the ring's metal1.

## Cause

The `mos` helper asks the generator for metal1 on 80 % of each ring side (viagl and viagr 80), centred on the side. On MRF's 8 um fingers the strip therefore stops about 1 um short of the ring's corners, so the ring has no metal1 near the gate bar's height. The same run had a met3.2 error where a via stack's 0.52 um metal3 pad stuck out 20 nm past the edge of the VSS spine and left a notch.

## Fix

The jumper was moved up to 32.4 to 33.0 um, where it overlaps MRF's strip and the sink ring's via pad. The stacks on the spine were moved so that their pads end on its edge. A ring tie should cross the strip near its middle, and a pad on a rail should stay inside the rail or clear its edge by the full spacing.
