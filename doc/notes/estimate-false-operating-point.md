# Resistance runs settling with SF2 off

## What failed

Two runs of the sparam bench with every resistance estimate at ff_hot (with VCAS raised by RX at 7 kohm, and with 15 IBN units and RX at 4.5 kohm) gave -10.8 dB of least S21 and 13 dB of noise figure, while the same leaves without the estimates gave 11.3 dB and 4.4 dB.

## Cause

The operating point had settled with RFOUT at 2.38 V, above the 1.71 V supply, and SF2 carrying no current. Nothing in the circuit can hold RFOUT there, so it is a false solution of the DC equations, not a state of the circuit. The edit puts each finger's drain and source behind its own resistor while SF2's body stays on RFOUT (its isolated p-well), and ngspice's first Newton pass found that point without any gmin or source stepping.

## Fix

The bench and the netlists stay as they are. The estimates are now lumped into one resistor at each terminal of each device, and the estimates bench refuses every run whose DC operating point differs from that of the same deck without them: supply current within 1 %, OUT1 and RFOUT within 10 mV, and the DC currents of every element on RFOUT summing to zero within 1 % of SF2's current. The check's figures are rows of their own, so a refused run fails in CI with its reason. This replaces the earlier guard of `make gate-resistance`, which stopped only when S21 fell more than 6 dB.

Even lumped, ngspice leaves a small imbalance at RFOUT, 0.19 % of SF2's current in the estimates bench's run at tt. In runs of a copy of that deck's operating point, it stayed with reltol at 1e-6, and it went when a 0 V source split RFOUT between lna_core and the buffer, so we take it for the solver's own error at the node rather than a missing element. Across RFOUT's two lumped resistors (3.6 S) it amounts to about 3 uV.
