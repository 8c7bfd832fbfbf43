# Function bench at 4 minutes a corner

## What failed

On the extracted leaves the function bench took 4 to 5 minutes at each corner, against 16 s on the schematic, and its run held 60,000 time points for 6 us of power-up and 4 ns of tone.

## Cause

The bench gave `tran` no TMAX, and ngspice then caps the step at (tstop - tstart)/50. With tstart 1 ns before the tone and tstop 4 ns after it, that is 0.1 ns for the whole run, power-up included. The comment in the bench said the step stayed coarse through power-up, which it never did, and the extracted netlist, with every finger a device of its own, made each step about fifteen times dearer.

## Fix

The bench passes TMAX = 10 ns, so the power-up runs on coarse steps and the 10 ps breakpoints of the tick source alone set the step during the tone. The run takes 14 s at ss_cold on the extracted leaves with 2,462 time points, and the gain moved by less than 0.001 dB (12.1562 against 12.1556 dB).
