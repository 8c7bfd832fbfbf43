# Resistance runs settling with SF2 off

## What failed

Two runs of the sparam bench with every resistance estimate at ff_hot (with VCAS raised by RX at 7 kohm, and with 15 IBN units and RX at 4.5 kohm) gave -10.8 dB of least S21 and 13 dB of noise figure, while the same leaves without the estimates gave 11.3 dB and 4.4 dB.

## Cause

The operating point had settled with RFOUT at 2.38 V, above the 1.71 V supply, and SF2 carrying no current. Nothing in the circuit can hold RFOUT there, so it is a false solution of the DC equations, not a state of the circuit. The edit puts each finger's drain and source behind its own resistor while SF2's body stays on RFOUT (its isolated p-well), and ngspice's first Newton pass found that point without any gmin or source stepping.

## Fix

The bench and the netlists stay as they are. `make gate-resistance` now stops with an error when S21 with an estimate falls more than 6 dB below the extracted figure at the same corner, because a collapse of that size is a false operating point and not a figure. No run of the settled design met it.
