# The core's rails ringing on their pins above the band

## What failed

With the buffer on its own rails and its sink's gate isolated, the package bench was stable to 10 GHz (K 8.4, mu 1.49 at tt), but from 10 to 20 GHz mu fell to -0.67 at 16.1 GHz, with S11 at 1.70 and S22 at 1.82. The specification's rows stop at 10 GHz, but a netlist that is unstable a little above them has no margin for the route inductance that it does not yet hold.

## Cause

With the core's four pins made ideal, the IP was stable to 20 GHz (mu at least 1.18). With the buffer's two pins made ideal instead, nothing moved. So the core's domain rings on its own pins, and the buffer takes no part. The core's rails float on three ground pins and one supply pin with its decoupling between them, and nothing damps them above the band.

## Fix

A resistor (res_generic_po) ties VSS to VSSB inside lna_decap. It damps the core's rails through the buffer's ground pin, and carries no DC current, because both grounds meet on the board. Every tie that was tried removed the fault at tt:

| Tie | mu min, 0.1 to 20 GHz | NF max on the package |
|---|---|---|
| none | -0.67 | 3.83 dB |
| 1 ohm | 1.18 | 3.91 dB |
| 5 ohm | 1.18 | 4.03 dB |
| 20 ohm | 1.19 | 3.93 dB |
| 50 ohm | 1.18 | 3.87 dB |
| 100 ohm | 1.17 | 3.85 dB |

A low tie lets part of the output current back into the core's ground, which costs noise, so 100 ohm was chosen. With it K is at least 1.9 and mu at least 1.12 from 0.1 to 20 GHz at every corner.
