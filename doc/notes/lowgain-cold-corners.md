# Low setting's gain at the cold crossings

## What failed

`make crossings` on the drawn leaves gave the low setting's least S21 as -2.75 dB at ff_cold_res_high (1.89 V, -40 C, high resistors and capacitors), against the row's -2 dB. Every locked corner holds (-0.87 dB at ss_cold is the least there, 3.92 dB at ss_hot the greatest). Over the crossings the low setting spans -2.75 to 4.23 dB, nearly the whole window of -2 to 5 dB.

## Cause

The cold corners give the least gain and the hot ones the most, which is the opposite of the high setting. The stack's transconductance follows the bias, which holds it over temperature, while the shunt switch's on-resistance follows mobility: 13.6 ohm at ff_cold and 30.9 ohm at ss_hot for the 28 um low-Vt switch. The shunt's strength, and so the low gain, moves by about 4 dB for a factor of two in its resistance.

## Attempts

1. RF switch from 16 to 12 um, which raised the whole low setting by 0.6 to 0.8 dB. The locked corners went from -1.53 to -0.87 dB at the least, and the crossing above was run after it.

## Fix, not done yet

Most of the shunt's resistance has to come from a poly resistor, with a switch two to three times wider, so that the switch's temperature coefficient moves a smaller part of it. The wider switch adds its off-state to OUT1, so Csh has to shrink to keep the 50 fF budget, and the stack gain row of lna_input has about 0.2 dB left to pay for it. It stays in `signoff/pending` as low_gain_crossing.
