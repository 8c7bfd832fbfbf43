# Noise figure aim with the estimates

## What failed

The aim is 4.7 dB of noise figure at every corner on the estimates bench. After three attempts the worst corner is ff_hot at 4.84 dB (ss_hot 4.61 dB, every other corner below 4 dB). The specification's 5 dB holds there.

## Attempts

Each figure is the estimates bench at ff_hot (`signoff sim signoff/lna.toml estimates --corner ff_hot`).

| Attempt | ff_hot NF (dB) | Other effects |
|---|---|---|
| Before | 5.25 | |
| NX links on rows of seven via2 | 5.09 | M1's drain estimate 3.92 to about 1.05 ohm |
| RX 7 kohm (VCAS up) | 4.84 | least S21 at ss_cold 10.08 to 11.47 dB |
| RF 470 ohm (undone) | 4.77 | least S21 at ff_hot 10.90 to 10.66 dB, S11 at tt -11.86 to -10.67 dB, and lna_feedback's own row feedback_gm fell to 1.50 mS at ss_hot against its 1.6 mS |

The third attempt was undone, because the feedback path's transconductance is the row that holds lna_feedback alone, and RF stays at about 380 ohm. Other levers were measured and not taken. Both followers' sinks degenerated (20 and 67 ohm, with 2 kohm under the reference) gave -0.07 dB in a run on a copy of the estimates deck at ff_hot (with RF at 470 ohm), with S11 0.6 dB worse and three leaves to redraw. One more IBN unit gave -0.05 dB for 0.9 mW, which leaves 0.7 mW of the power limit at tt. More stacks on SF2's gate bars would take about 4 ohm off its 19 ohm, about 0.4 % of the noise. Lg at 1.4 nH gave -0.07 dB on the extracted leaves with S11 1 dB worse.

## Where the noise goes

At ff_hot with RX at 7 kohm, the breakdown gives M1 34 %, M3 21 %, RF 8 %, SF2's sink 7 %, SF2 7 %, Lg's loss 6 % and M2 4.5 % of the amplifier's own noise. Most of it is the stack's own channel noise, which only more transconductance at the same current can reduce. The aim stands in `signoff/pending` with its best figure.
