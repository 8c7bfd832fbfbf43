# Gate-net capacitance held up by the gate bars

## What failed

The second pass aimed at 15 fF from GN to VSS, 15 fF from GP to VDD and VSS, 6 fF from GN to NX, VCAS and IBN, and 3 fF from GP to OUT1. The drawn stage extracts 32.8, 34.4, 11.5 and 5.8 fF.

## Cause

Most of it belongs to the devices as they must be drawn. With every gate route, stack and MIM removed from M1, its two gate bars, the fingers and the straps across them still extract 21.3 fF to VSS, 5.7 fF to NX and 2.3 fF to VCAS. The poly bars alone give about 10 fF to the substrate, and the li and metal1 on them about 5 fF more. Magic counts a gate finger as poly, so every strap or rail that crosses a row couples to that row's gate: the VSS metal3 rail over M1 is worth 2.3 fF on GN, and the VDD rail over M3 about 2 fF on GP. The ends of the metal1 columns next to the bars, trimmed by 0.3 um, were worth less than 1 fF.

The same test on M3 gives 23.0 fF from GP to VDD and VSS and 3.5 fF to OUT1.

## Fix

What is above the floor was taken off where it paid:

- Cn and Cp sit against the rows, and the bottom bar of M1 and the top bar of M3 go straight onto the top plates through a metal4 sheet.
- The far bars are fed on metal4 from both row ends, and the rails run on metal2 and metal3 only.
- The gate stacks use the smallest pads the rules allow, which saved 1.5 fF on each gate net.
- Rbn and Rbp sit next to the arrays, and the outer ring sides below M1 and above M3 are 0.6 um further from the bars, which saved 1 fF on each gate net.

On GN the rest is the gate stacks (4 fF), the fringe of Cn's top plates to the substrate (3.4 fF), and the sheet and the top feed (2.5 fF). Going lower would take narrower gate bars or fewer contacts, or a wider finger pitch.
