# Bias start-up stuck at slow and cold

## What failed

At ss, -40 C and 1.71 V the beta multiplier came out of the supply ramp at 0.37 uA a unit instead of 11 uA (IBN 5.9 uA at code 4), and the start-up node NST stayed high. At tt the same circuit started in 1.4 us.

## Cause

The kick device MS3 ran from the PMOS gate VPG to the NMOS gate VNG. Once on, it tied the two gates together, so the core became a PMOS diode sitting on an NMOS diode. That stack needs a VSG plus a VGS, about 1.85 V at slow and cold, so with 1.71 V it settled in weak inversion at a fraction of a microamp. VNG never reached the threshold of the sense device MS2, and the kick never let go.

## Fix

MS3 now pulls VPG to VSS. The core PMOS pair then turns on hard, MP2 charges VNG, MS2 pulls NST low and MS3 turns off. Start-up takes 1.0 us at tt and at slow and cold, and the zero-current state is no equilibrium for the operating point either.
