# Low gain through M3's gate

## What failed

The first way tried to lower the gain took M3's gate to AC ground through a switch and a MIM, which halves the stack's transconductance with the same DC current. With GP on 2 to 8 pF and 3 to 10 ohm, and RF lowered to 100 to 150 ohm, the extracted leaves gave S11 of -3 to -5.7 dB and a noise figure of 11 to 15 dB in the low setting at tt, ff_hot, ss_hot and ff_cold. S21 was still 5 to 10 dB at 4 GHz.

## Cause

Cp (2 pF) then hangs from IN to AC ground. At 4 GHz that is about 20 ohm of reactance across the input, which Lg (1.6 nH) cannot match, and the source's power goes into it rather than into the stage.

## Fix

The gain falls at OUT1 instead: a 3 pF MIM with its bottom plate on the switch side and a 24 um switch to VSS, with a 16 um switch across RF for the match. The input network is untouched, and in the low setting S11 stays at -9 dB or better at every corner.
