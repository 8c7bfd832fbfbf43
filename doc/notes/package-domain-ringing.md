# Both rail domains ringing on their own pins

## What failed

With the buffer on its own rails and its sink's gate isolated, but no tie between the two grounds, the package bench at tt gave K -0.54 at 9.7 GHz, with S22 at 6.8 and S11 at 2.2.

## Cause

With the buffer's two pins made ideal, the IP was stable to 10 GHz (K 8.3, mu 1.50) but mu fell to -0.68 at 16.1 GHz, so the core's rails ring on their own pins above the band. With the core's four pins made ideal instead, K fell to -9.6 near 10 GHz with S22 at 1.77, so the buffer's rails ring on theirs too. Each domain floats on its own pin inductance with its decoupling, and nothing damps it.

## Fix

A resistor (res_generic_po) ties VSS to VSSB inside lna_decap. It damps each domain through the other's pins, and carries no DC current, because both grounds meet on the board. The runs at tt:

| Tie | K min, 0.1 to 10 GHz | mu min, 0.1 to 20 GHz | NF max on the package |
|---|---|---|---|
| none | -0.54 | -0.22 | 3.77 dB |
| 1 ohm | -0.53 | -0.18 | 3.77 dB |
| 5 ohm | 0.32 | 0.63 | 3.83 dB |
| 20 ohm | 1.67 | 1.26 | 3.91 dB |
| 50 ohm | 2.15 | 1.28 | 3.87 dB |
| 100 ohm | 1.85 | 1.27 | 3.83 dB |
| 200 ohm | 1.16 | 1.13 | 3.80 dB |

A low tie joins the two domains into one, which brings the output current back into the core's ground, and a high one damps too little. 100 ohm was chosen for the least noise among the stable values. With it K is at least 1.66 and mu at least 1.46 from 0.1 to 10 GHz at every corner, and K at least 1.14 and mu at least 1.21 to 20 GHz.

The first runs of this bench named the pins' own nodes vssb and vddb, which ngspice reads as VSSB and VDDB, so the buffer's pins had no inductance and the tie looked needed only above 10 GHz. The pins' nodes now have names of their own, and every figure here comes from the corrected bench.
