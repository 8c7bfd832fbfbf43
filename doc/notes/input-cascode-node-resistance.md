# Noise figure over 5 dB with the contact resistances counted

## What failed

The signed-off leaves gave 4.74 dB at ff_hot and 4.9 GHz. Once `make gate-resistance` added every estimated gate and contact resistance to the extracted lna_input, lna_feedback, lna_buffer and lna_replica, the same corner gave 5.99 dB and 7.67 dB of least S21. ss_cold, where the extracted leaves alone keep 2.5 dB of S21 margin, fell to 5.81 dB.

## Cause

A `.noise` breakdown at ff_hot and 4.9 GHz on the signed-off extracted leaves, without the estimates, shares the noise that the amplifier adds as follows.

| Part | Share (%) |
|---|---|
| M1 | 36.5 |
| M3 | 23.6 |
| RF | 8.2 |
| SF2 | 7.6 |
| SF2's sink | 7.6 |
| Lg's loss | 6.4 |
| M2 | 5.2 |
| SF1 | 2.2 |
| SF1's sink | 1.9 |

The resistors' own noise is small. What costs the most is gain. Taking the estimates one at a time at ff_hot (stack at 14 IBN units), M1's drain (3.4 ohm) added 0.17 dB, M2's source (2.9 ohm) 0.14 dB, M1's source (1.0 ohm) 0.13 dB, M1's gate (4.1 ohm) 0.12 dB and M2's gate (19.5 ohm) 0.10 dB. M1 runs about 50 mV above its Vdsat at ff_hot, where its output resistance is only about 80 ohm, so every ohm between M1's drain and M2's source takes signal current away from the cascode and squeezes M1 further.

Both resistances on the cascode node came from the drawing. Each NX column kept its licons over most of the finger but only one mcon at the strap, so its li carried the whole column's current over about 2.3 um (about 40 ohm a column). M2's gate is decoupled by Ccas, but VCAS reached metal4 through a single via2 and via3, about 13 ohm of the 16 ohm in its feed.

## Fix

The NX columns of M1 and M2, and of M1R and M2R in the replica, now keep li, mcons and metal1 over the full column, like the VSS columns. VCAS joins metal4 through arrays of eight via2 and eight via3 cuts. At the high corner this takes the cascode node from 6.3 to 2.5 ohm and M2's gate from 19.5 to 7.9 ohm. The extra capacitance on NX costs 0.02 dB on the extracted leaves alone, and the stack_gain row of lna_input reads 14.03 dB at ss_hot.

With the stack at 14 IBN units and every estimate in, ff_hot went from 5.98 to 5.65 dB, still far above the 4.7 dB aim, so the stack's bias had to move as well (see the note "Cascode bias held by the offset windows").
