# Stack gain with the switches off

## What failed

With the OUT1 shunt added to lna_feedback, lna_input's own row (stack gain into the followers at 4.9 GHz, at least 14.7 dB) fell from 14.82 to 14.53 dB at ff_hot. The switch is 24 um, and off it holds 15.5 fF at its drain, which OUT1 sees through the 3 pF MIM. The row's bench takes the followers from their schematics, where a MIM has no bottom plate, so turning Cs's bottom plates away from OUT1 gains nothing there.

## Cause

The row's bar leaves about 10 fF of OUT1 capacitance at ff_hot, and the switch alone takes more. Pulling the switch's drain up to VDD in the high setting (less junction capacitance) was tried and lost 0.16 dB more, because the pull-up's channel and gate load X.

## Fix

Three changes together give 14.90 dB at ff_hot. The switch is low-Vt at 28 um, and X is held at VDD through 100 kohm from LGB while the switch is off, so its drain junction is reverse biased and no DC current flows in either setting. With X floating, the row's bench gave 14.68 or 14.83 dB depending on the sign of a 1e-18 V offset at X, because the model swaps the off switch's drain and source at zero volts, so a floating X also made the row depend on numerical noise. The IBN mirror went from 14 to 15 + code units, 5.6 % more stack current for about 0.8 mW. SF1's gate resistor RG moved from res_high_po (0.35 x 300 um) to res_xhigh_po (0.35 x 37 um) at the same 270 kohm, which gave back 0.07 dB. Cs's bottom plates now face SF1's gate, which takes about 20 fF off OUT1 in the extracted leaves, though not in this row's schematic followers.
