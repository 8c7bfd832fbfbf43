# Noise figure above 5 dB with the honest resistance estimates

## What failed

Once the estimates counted only what the models and the extraction leave out, and were lumped per device on a checked operating point, the noise figure on the estimates bench was 5.25 dB at ff_hot and 5.14 dB at ss_hot, against the specification's 5 dB.

## Cause

Of M1's 3.92 ohm of drain estimate at the high corner, 3.47 ohm came from the four metal3 links that join M1's drain strap to M2's source strap. Each link took a single via2 at each end (6.6 ohm a cut at res_high) and carries a quarter of the stack current. A run with M1's drain estimate taken out gave 5.05 dB at ff_hot. The noise breakdown also gave M2 5.9 % of the amplifier's own noise and its gate estimate 1.6 %, because M1 sat 36 to 65 mV above its Vdsat, so NX had a low impedance and M2's noise reached OUT1.

## Fix

Each link end is now a row of seven via2 cuts along its strap, which took the noise figure at ff_hot to 5.09 dB. The cascode bias resistor RX went from 3.75 to 7 kohm, which puts M1 0.15 to 0.25 V above its Vdsat and took it to 4.84 dB, with the stack offset at -96 to 91 mV at tt and -124 to 125 mV at ss_cold (30 samples). A larger RF was tried and left out, as the note "Noise figure aim with the estimates" records.
