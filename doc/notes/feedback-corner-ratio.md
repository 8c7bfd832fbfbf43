# Loop corners closer than a factor of ten

The first cut of lna_feedback had Cs at 2 pF with a 200 kohm gate resistor (0.4 MHz), against Cfb at 2 pF into the 20 kohm at GN (4 MHz by hand). The bench put the two corners only 8.5 times apart.

M1's gate capacitance (0.35 pF) sits in parallel with the 20 kohm, so the GN corner is set by Cfb plus that capacitance and falls to 3.4 MHz. The SF1 gate corner also drops a little, because SF1's gate and the resistor's end capacitance add to Cs.

The gate resistor is now 300 kohm (res_high_po, W 0.35 um, L 300 um). `feedback_tt.sp` gives 0.26 MHz at the SF1 gate and 3.38 MHz at GN, a ratio of 13. The longer resistor adds about 3 fF to the block's input capacitance at OUT1.
