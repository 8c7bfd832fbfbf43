# Low setting's gain at the cold crossings

## What failed

`make crossings` on the drawn leaves gave the low setting's least S21 as -2.75 dB at ff_cold_res_high (1.89 V, -40 C, high resistors and capacitors), against the row's -2 dB. Every locked corner holds (-0.87 dB at ss_cold is the least there, 3.92 dB at ss_hot the greatest). Over the crossings the low setting spans -2.75 to 4.23 dB, nearly the whole window of -2 to 5 dB.

## Cause

The cold corners give the least gain and the hot ones the most, which is the opposite of the high setting. The stack's transconductance follows the bias, which holds it over temperature, while the shunt switch's on-resistance follows mobility: 13.6 ohm at ff_cold and 30.9 ohm at ss_hot for the 28 um low-Vt switch. The shunt's strength, and so the low gain, moves by about 4 dB for a factor of two in its resistance.

## Attempts

1. RF switch from 16 to 12 um, which raised the whole low setting by 0.6 to 0.8 dB. The locked corners went from -1.53 to -0.87 dB at the least, and the crossing above was run after it.
2. Not adopted: the shunt switch two or three times wider with 12 or 15 ohm of poly (res_generic_po's temperature coefficient) between its source and VSS, tried by editing the extracted netlists of the sparam_low runs at ff_cold_res_high and fs_hot. The spread between them fell from 6.98 dB to 5.86 dB (twice as wide, 12 ohm) and 5.59 dB (three times, 15 ohm), with S11 at -9.8 dB or better. The wider switch adds about 12 or 25 fF to X, which takes OUT1's off state past its 50 fF budget and costs lna_input's stack gain row about 0.15 to 0.3 dB at ff_hot, where 0.2 dB is left.

## Fix, not done yet

The second attempt shows the direction: most of the shunt's resistance from poly, with a wider switch. It only fits if Csh shrinks to pay for the switch's off state on OUT1, and the stack's gain has to come from somewhere else. It stays in `signoff/pending` as low_gain_crossing.
