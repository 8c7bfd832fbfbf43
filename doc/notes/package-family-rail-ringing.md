# K below 1 near 1.1 GHz on the package family

## What failed

The IP met its rows on the nominal package, but not on the boards around it. In `signoff sim` runs of the new benches on the extracted leaves, 150 pH more inductance common to every ground pin (`package_ground`) gave K -0.49 at 1.15 GHz at tt and -0.64 at 1.22 GHz at ff_cold, and the two supply pins on one board trace of 1 nH and 0.1 ohm (`package_supply`) gave K -0.33 at 1.13 GHz at tt and -0.47 at 1.20 GHz at ff_cold. S21 at 1.2 GHz was 21 dB in the first case, well above the band's 12.6 to 15.8 dB.

## Cause

Each rail's decoupling rings against its pins. The core's 19.8 pF sees about 1.2 nH (Z0 near 7.7 ohm) and the buffer's 10.8 pF about 1.5 nH (Z0 near 11.8 ohm), and the "1 ohm" in series with each leaves a Q near 7 and 11. Both common-source devices have their sources on the rails, so the bounce at the peak turns into signal current at a frequency where the IP has more gain than in its band. Short runs at tt with one change at a time located it: a series resistance near Z0 on the buffer's decoupling alone (12 ohm) took the ground case from K -0.50 to 1.08 and the supply case above 1, while 8 ohm on the core's decoupling alone left the ground case at K -0.23. The "1 ohm" itself was 0.02 squares of res_generic_po, whose model leaves out the contact heads that set its value in silicon.

## Fix

lna_decap now damps each rail near its characteristic impedance. The core has two plain MIM units and twelve series units of 101 ohm (res_high_po 5.73 x 0.5 um, whose heads are in the kit's model) and 1.8 pF, which come to 8.4 ohm and 21.6 pF against the rail's new Z0 of about 6.9 ohm (25.2 pF in all). The buffer has one plain unit and four series units of two such resistors over a stacked pair of MIMs, 12.6 ohm and 14.4 pF in all, against about 9.6 ohm (16.2 pF in all). The tie between the grounds is one res_high_po of 101 ohm. Among the splits tried, more of the decoupling in the series units gave the most margin near 1 GHz, and this one leaves the least of K and mu near 1 GHz at 1.41 (ground case, ff_cold) and 1.57 (supply case, ff_cold). The planted fault `snubber_short` draws the buffer's resistors in res_generic_po again, and `package_ground_k` catches it.
