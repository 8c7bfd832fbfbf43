# Stack offset at the slow corners, and thirty samples

## What failed

After the low gain setting's switches went into lna_feedback, the project's row stack_offset_corners (OUT1 less VDD/2, mean less and plus 3 sigma of 30 samples, within 150 mV) failed at ss_cold with -186 and +141 mV, and at ss_hot with -177 and +124 mV. The CI run of ab04dc5 had given -124 and +125 mV at ss_cold.

## Cause

Nothing in the change can move OUT1's DC level: the shunt and the RF switch sit behind MIMs, and no DC path reaches OUT1. The extracted lna_feedback now holds more devices, so the kit's mismatch draws, which run in netlist order, fall on other devices, and thirty samples give another estimate. With 100 samples at ss_cold, the landed design of b73e051 gives -170 and +152 mV, and this one -164 and +149 mV (`signoff sim ... mismatch --corner ss_cold --samples 100`). The spread was over the row's limit before, and thirty samples hid it.

The offset is the stack's DC gain times the replica's threshold mismatch. At -40 C and 1.71 V the stack's output resistance is highest, and the one-eighth replica's devices (32 um of L = 0.15) have about 2.3 mV of threshold sigma each.

## Fix, not done yet

A larger replica (a quarter of the stack) halves its mismatch variance, but its current doubles from about 0.92 to 1.84 mA, or 1.65 mW more, which the power limit at tt cannot give now (29.25 mW). The model's compression runs shift OUT1 by 150 mV either way, so at the slow corners they cover about 2.7 sigma of the spread and not 3. The row stays in `signoff/pending`.
