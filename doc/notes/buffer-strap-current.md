# SF2 straps at the metal2 current limit

## What failed

The first drawing of lna_buffer took SF2's source (RFOUT) and drain (VDD) out on metal2 straps 1.8 um wide, each over its own half of the 5 um fingers. Both straps carry the whole follower current where they leave the device, which is 4.85 mA at tt and 4.90 mA at ff_cold in the buffer bench. That is 2.7 mA/um, against the 2.8 mA/um that the kit's technology LEF allows metal1 and metal2 as average current at a 90 C junction. The hot corners run at 85 C ambient, so there was no margin at all. DRC, LVS and the gain row all passed, because no check in the flow looks at current density.

## Cause

The strap width is capped by the finger width, because the two straps share the 5 um fingers. The current of all twelve source (or thirteen drain) columns gathers in the strap before it leaves the device, so the width that suits one column is far too small at the strap's end.

## Fix

Both straps are doubled on metal3 (6.8 mA/um) with via2 along their whole length. Metal3 has 0.047 ohm per square against 0.125 for metal2, so it carries about three quarters of the current and metal2 stays below 1 mA/um. The gate bars are now joined on metal4 above the device instead of on metal3. RFOUT leaves the device through a metal2 and metal3 block 5 um tall, drops to the trunk on metal3 2 um wide (2.5 mA/um) and runs on a metal4 trunk 5 um wide. The gain row moved by less than 0.01 dB (-4.77 dB at tt).
