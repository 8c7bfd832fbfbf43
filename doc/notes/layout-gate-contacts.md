# Short gates contacted at one end

The kit's Magic generator interleaves the poly contacts of a multi-finger device whose gate is shorter than 0.26 um, so each finger of M1, M2 and M3 was contacted at one end only. For 64 fingers of 4 um that is about 9 ohm of gate resistance (11.5 ohm with high-corner poly and contacts), which costs about 0.4 dB of noise figure at the band top, and which sign-off never sees because the models have rgatemod = 0 and extraction is capacitance only.

The `mos` helper in layout/lib.tcl draws both contact rows (min_allc 0) and merges each row of contact heads into one bar on poly, li and metal1, which clears the poly, li and metal1 spacing rules that the generator's interleaving avoids. Each finger is then fed from both ends, about 2.8 ohm for 64 fingers (3.8 ohm in the high corner).
