# Bias current spread above 5 % over mismatch

## What failed

The first mismatch run (30 seeded samples at tt) gave a bias-current sigma over mean of 7.5 %, against at most 5 %.

## Cause

The beta multiplier's NMOS pair was 2 by 2 um and 4 fingers of 2 by 2 um, and its PMOS mirror units 4 by 1 um. With only about 0.15 V across RS, a millivolt of threshold mismatch in the pair moves the current by about 1.4 %, and the mirror units add their own share.

## Fix

Every device of the core and every PMOS mirror unit has four times the area at the same W/L (pair 4 by 4 um, units 8 by 2 um), so the current is unchanged and the mismatch halves. The spread is now 3.9 % at tt and 4.8 % at ss_cold.
