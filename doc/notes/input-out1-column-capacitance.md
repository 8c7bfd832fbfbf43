# Stack gain short at ss_hot with full-height drain contacts

## What failed

The first drawn lna_input gave 13.55 dB of stack gain at ss_hot against at least 14 dB. Extraction put 121 fF of wiring on OUT1, where the schematic had carried 20 fF.

## Cause

The kit's generator puts li, mcons and metal1 on the full 4 um of every source and drain column, and at the 0.48 um finger pitch each OUT1 column runs beside a source column on both sides. A 16-finger test cell extracted 11.8 fF between drain and source, so M2 and M3 each gave about 48 fF to OUT1 before any wiring. At 4.9 GHz OUT1 is mostly capacitive (about 0.4 pF with the 100 fF load), so the gain falls by about 0.013 dB for every femtofarad.

## Fix

OUT1's columns keep metal1 and mcons only under their own strap (0.6 um high), and the source columns beside them keep theirs clear of that band. The li column and its diffusion contacts stay full height, so the drain current reaches the strap through li. That adds about 1 ohm in series with each device's drains, which the output resistance of the stack does not notice. The sources lose metal1 over 1.6 um of their 4 um, which adds about 0.2 ohm to M3's sources. Extraction is capacitance only, so neither figure is in the row. The OUT1 straps moved toward the row centres, away from the gate bars, eight metal3 links join them, and VCAS's top bus is open under each link.

OUT1 now has 67 fF of wiring, and the row gives 14.20 dB at ss_hot (15.81 dB at tt). About 16 fF per device is li beside li and cannot be drawn away at this pitch.

The links through the bars were later replaced by joins at both row ends, and the drain columns lost part of their li as well (see the note "Stack gain short at ss_hot after halving Cn and Cp").
