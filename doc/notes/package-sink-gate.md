# Buffer sink modulated by its own ground

## What failed

The first split gave the buffer its own rails but left the sink's gate on VNSINK, the core's bias. On the package model K fell to -0.21 at 7.3 GHz at tt, and S22 rose to 1.13, which is worse than with one rail pair.

## Cause

VNSINK is held to the core's ground, while the sink's source now sits on VSSB, which bounces with the output current through its own pin. The bounce appears across the sink's gate and source, so the sink injects a current in phase with the output back into RFOUT, which makes the output port's resistance negative.

## Fix

The sink's gate takes VNSINK through 20 kohm (RNS, res_high_po), so its own 3.4 pF of gate capacitance holds it to VSSB at RF. In the first short runs, made on the earlier buffer layout with the resistor and a 4 pF MIM outside it in lna_core, K rose to 9.8 and mu to 1.22 from 0.1 to 10 GHz at tt, with no tie between the grounds. Dropping the MIM cost 0.17 dB of S21 on the package and left K and mu above 1, so the drawn buffer holds the resistor alone. The remaining fault is in the note "Both rail domains ringing on their own pins".
