# Gate resistor extracted 0.25 % long

## What failed

The first drawing of RG, eleven snake segments of 27.6 um, extracted as 300.74 um against the schematic's 300 um. A shorter segment of 27.535 um then extracted longer still, at 300.91 um.

## Cause

With the segment length on a 10 nm step, Magic extracts the eleven-segment snake as 11 l - 2.86 um, so 27.6 um was simply too long. A segment length that is an odd multiple of 5 nm extracts about 0.9 um more than that (27.455 um gives 300.03 um, while 27.46 um gives 299.20 um). Half of such a length falls between the 5 nm grid points, and the rounding shows up in the extracted length.

## Fix

RG is drawn with 27.53 um segments, which extract as 299.97 um. LVS does not compare resistor bodies, so only the simulations of the extracted cell would have seen the error. Any other snake resistor should keep its segment length on a 10 nm step, and its length should be read back from the extracted netlist.
