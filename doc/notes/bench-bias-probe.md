# Benches without a bias current on the extracted leaves

## What failed

Once lna.toml simulated the drawn leaves, the startup, mismatch, trim and both loop benches stopped with no figure. Their bias current was read as @m.xdut.xcore.xinput.xm1d...[id], and the extracted lna_input has no device of that name, because extraction numbers every finger anew.

## Cause

The benches read the current from a device inside a leaf that is now drawn, and only a schematic keeps its device names.

## Fix

The benches read the bias current as the sum of lna_bias's four output legs (MPB and the three trim legs), which all drain into IBN. lna_bias stays a schematic, so the names hold, and the sum equals M1D's current (221.44 uA against 221.44 uA at tt on the schematic).
