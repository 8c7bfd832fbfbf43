# Bias currents 12 % low in the whole IP

## What failed

The first whole-IP run gave 195 uA of bias current at code 4 instead of 220 uA, and every mirrored current (stack, followers, replica) was low by the same share. The block testbench of lna_bias had shown 220 uA.

## Cause

The bias cell had been sized in plain ngspice runs, which bin a multi-finger device by its total width (see the note on sink binning). The benches and signoff run with HSPICE-compatible binning, by the width of one finger, and there the beta multiplier's core devices fall in another bin.

## Fix

RS went from 10.7 to 9.9 kohm (the current goes as 1/R squared), which gives 221 uA at code 4 in the whole IP. The bias and OTA block testbenches now carry `.option wnflag=1` too, and give the same 221 uA.
