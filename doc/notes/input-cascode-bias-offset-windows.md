# Cascode bias held by the offset windows

## What failed

After the cascode node was redrawn, the noise figure at ff_hot with every resistance estimate was still 5.65 dB. Two bias changes were tried against the 4.7 dB aim, each with the estimates in and with the stack offset rows checked (30 samples at tt and ss_cold).

| Change | ff_hot, extracted | ff_hot, every estimate | Stack offset, mean less and plus 3 sigma (tt, ss_cold) |
|---|---|---|---|
| IBN base 14 units (stack current +12.5 %), VCAS leg as before | 4.69 dB | 5.68 dB | -83.8 to 89.3 mV, -104.0 to 118.1 mV |
| and the VCAS leg scaled with it (4.5 units) | 4.60 dB | 5.45 dB | -90.8 to 96.0 mV at tt |
| and RX from 3.75 to 6 kohm | 4.46 dB | 5.21 dB | -100.5 to 105.0 mV, -131.8 to 144.7 mV |

More current bought little, because gm1 and gm3 grow slower than the current at L 0.15. Raising VCAS paid much better, since it gives M1 room above its Vdsat, and it also lifted the least S21 at ss_cold with the estimates from 6.7 to 8.8 dB. But the two higher settings missed model_offset_tt (-90 to 100 mV), and RX at 6 kohm also missed model_offset_ss_cold (-115 to 130 mV) and came within 5 mV of the stack_offset limit.

## Cause

OUT1 moves by the mismatch current between the stack and eight replicas over the stack's output conductance. With M1 further from its edge, the cascode's output resistance rises, so the same threshold mismatch moves OUT1 further. The windows that the compression model reads were set 3 to 4 mV outside the first design's spread, so the cascode bias has little room either way.

## Fix

The IBN mirror has 14 base units (18 at code 4) and the VCAS leg 4.25 units (MPC 68 um, MWCAS 34 um), which raises VCAS about half as much as a leg scaled with the stack would. The offset at tt is -87.8 to 93.1 mV and at ss_cold -109.8 to 123.9 mV. At ff_hot the extracted leaves give 4.63 dB, and 5.54 dB with every estimate, so the 4.7 dB aim is not met. The rest of the gap is in the finger and contact resistances of M1 and M3 themselves, which need shorter fingers or a wider stack, and in the buffer (SF2's gate and sink), which is outside this change.
