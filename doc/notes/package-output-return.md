# K below 1 on the package model with one rail pair

## What failed

On the package model (each ground pin 0.5 nH, each supply pin 1 nH, the ports on the board's ground), the IP with one rail pair, four ground pins, two supply pins and 20 pF of on-chip decoupling gave K 0.75 at 8.1 GHz and mu 0.91 at tt. Without the decoupling K was -2.9. Every leaf was extracted as in CI.

## Cause

Short runs of the package bench at tt, each with one change, located the loop:

| Change | K min, 0.1 to 10 GHz | mu min |
|---|---|---|
| none | 0.75 | 0.91 |
| both pads on the board's ground instead of the chip's | 0.43 | 0.80 |
| supply pins ideal | 4.01 | 1.57 |
| only SF2's drain on an ideal supply | 1.68 | 1.18 |

The output current leaves through SF2's drain. With the supply pins inductive, the on-chip decoupling closes it to VSS, and it returns through the ground pins that M1's source shares with the input, so the bounce on VSS is fed back to the input. Taking SF2's drain current off that path does most of the repair on its own.

## Fix

The buffer has its own rail pair (VDDB and VSSB, one pin each), with its sink in an isolated p-well, its own decoupling and none from VDDB to the core's ground. Two more failures on the way are in the notes "Buffer sink modulated by its own ground" and "Both rail domains ringing on their own pins". With all three repairs K is at least 1.66 and mu at least 1.46 from 0.1 to 10 GHz at every corner.
