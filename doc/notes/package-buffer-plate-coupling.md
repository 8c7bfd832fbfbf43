# K below 1 near 10 GHz from the buffer decoupling's plates

## What failed

The first snubbed decoupling gave the buffer nine single MIM units. With their bottom plates estimated as 147 fF from VSSB to the core's substrate, the routes case (150 pH and 0.3 ohm more at every pin) gave K 0.86 at 9.6 GHz at tt, 0.90 at 10.2 GHz at ff_cold and 0.84 at 9.1 GHz at ss_hot without the resistance estimates, and 0.97 at 10.0 GHz at ff_cold with them. The ground case fell to 0.89 at 10.8 GHz at ff_cold.

## Cause

The plates carry part of the output current's return from VSSB into the core's ground, and the extra route inductance on the core's three pins turns it into a bounce at M1's source and RFIN's pad, which are referred to the board. With the plate capacitance left out, the same routes case at ff_cold gave K 1.19; with only the core's pins given the extra 150 pH, K was 0.995, and with only the buffer's or the supply pins, it stayed above 1.16. Fewer buffer units cut the coupling but move the buffer rail's resonance up and damp it less (four units left 1.02 near 1.6 GHz in the ground case at ff_cold).

## Fix

The buffer's series units stack a cap_mim_m3_2 over each cap_mim_m3_1, so 16.2 pF sit on five footprints, and the plate estimate in lna_top is 82 fF. The routes case with every estimate now gives at least 1.08 (near 10 GHz at tt and ff_cold). The kit's Magic rules have no spacing between capm and cap2m, so the stack is drawable, and the drawn decoupling is part of the whole macro.

The margin is small. With more capacitance from VSSB to the core's substrate than the plates' 82 fF, the routes case with every estimate gave K 1.017 at 97 fF and 1.001 at 102 fF (tt, 9.5 GHz), and 0.999 at 107 fF (ff_cold). A VSSB pad, a shield under RFOUT's pad or VSSB routes over the core would each add to it, so the datasheet states the limit, and it stands in `signoff/pending`. A lower tie between the grounds (two 101 ohm in parallel) raised the routes case to 1.12 at ff_cold, but took the ground case to 0.99 near 10.4 GHz at ff_cold, so the tie stays at 101 ohm.
