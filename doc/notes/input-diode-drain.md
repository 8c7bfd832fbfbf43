# Stack current 35 % low with a plain M1 diode

## What failed

The first lna_input had M1D as a plain diode at IBN, one thirty-second of M1. With 0.22 mA in the diode and the replica loop closed, the stack carried 4.55 mA instead of 7 mA at tt.

## Cause

M1D ran at its own VGS, about 0.84 V of drain voltage, while the cascode held M1's drain near 0.2 V. At L 0.15 the current falls steeply with drain voltage (DIBL and channel-length modulation), so the 1:32 ratio was closer to 1:21.

## Fix

M1D now sits under M2D, two fingers of M2 with its gate on VCAS, and its gate is taken from the top of that pair. M1D then sees M1's drain voltage, and the stack carries 7.07 mA with 0.22 mA in the diode (tt, whole IP).
