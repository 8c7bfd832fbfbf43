# Every MIM counted twice in extraction

Magic's sky130 extraction reports the metal4 of each MIM's top plate over its metal3 bottom plate as wiring capacitance, about 84 aF/um2, although the kit's cap_mim_m3_1 model already covers that area. It shows as about 90 fF from GATE to OUT1 in lna_feedback (Cs) and from GN to FB (Cfb), 190 fF from GN and GP to IN in lna_input, and 70 fF across Cb in lna_buffer, so every MIM in the extracted netlists is about 4 % larger than drawn.

This is left as it is. All of these capacitors couple or decouple, at 2 to 20 times the impedance they work against, and removing the term from a copy of the extracted lna_feedback moved its row by 0.2 % (1.929 against 1.933 mS at tt) and the buffer's gain by 0.02 dB. The wiring figures that signoff prints (CELL.wiring_fF) include it, so they overstate the real wiring.
