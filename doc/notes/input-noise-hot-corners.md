# Noise figure over 5 dB at the hot corners

## What failed

The first cut gave 5.33 dB at ss_hot and 5.55 dB at ff_hot, both at 4.9 GHz. The figure rose by more than a decibel across the band at every corner.

## Cause

A noise breakdown at ff_hot and 4.9 GHz (ngspice `.noise` with one summary point) put M1 at 29 % and M3 at 24 % of the added noise, the buffer's sink at 14 % and the follower SF2 at 8 %. The stack's share grows with frequency because its input capacitance, about 0.6 pF with M3 at 400 um, sets how much of its drain noise reaches the input at the band top. M3 alone had 386 fF of gate capacitance for 34 mS. The sinks ran at a gm/Id of 10.5 (L = 0.3 um), so each milliampere of sink current made as much noise as the follower it fed.

## Fix

M3 went down to 64 fingers of 4 um (256 um), with the replica at 8 of the same fingers. A narrower M3 at the same current has a lower gm/Id, but its gate capacitance falls faster than its gm, so the band-top noise drops. Both follower sinks and their reference went to L = 1 um, which halves their gm per milliampere and so their noise, with RFOUT keeping about 0.28 V above the sink's Vdsat at ff_hot. CF went from 100 fF to 40 fF, which the smaller input capacitance allowed: it gives back the S21 that the band top lost.

The schematic then gave at most 4.37 dB (ff_hot). Narrower still was better for noise (4.21 dB at 192 um) but left 8 mV of margin on the stack offset at ss_cold (see the note "Stack offset near its limit with a narrow PMOS"). The first drawing of lna_input missed again on the extracted leaves, 5.18 dB at ff_hot, because its gate nets carried about 160 fF of wiring and the bottom plates of 4 pF Cn and Cp put 80 fF on IN. With Cn and Cp halved and the stage redrawn to keep its gate nets light, the extracted leaves give 4.74 dB at ff_hot (see the note "Gate-net capacitance held up by the gate bars").
