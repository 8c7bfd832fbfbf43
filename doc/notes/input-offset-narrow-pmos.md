# Stack offset near its limit with a narrow PMOS

## What failed

With M3 at 48 fingers (192 um) and its replica at 6, the mismatch run at ss_cold gave a 3-sigma stack offset of -141.8 mV against the limit of 150 mV (30 samples, mean -21 mV, sigma 40 mV).

## Cause

OUT1 moves by the mismatch current between the stack and eight replicas over the stack's output conductance. At ss_cold the current is lowest, so gm/Id and the PMOS's output resistance are highest. A narrower M3 also has a smaller replica (less area, more threshold mismatch) and a higher output resistance. M1 against M1R is still the larger term, since gm1 is about 19 times the output conductance there.

## Fix

M3 is 64 fingers and M3R 8, the same finger count as M1 and M2. The run at ss_cold gives -126.8 mV, and at tt -103 mV. The noise figure at ff_hot rose from 4.21 to 4.37 dB, which the budget allows.
