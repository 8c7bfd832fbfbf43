# Replica bench off by 4 % at the slow and fast corners

## What failed

The first replica_ratio bench compared the drawn replica with a copy of the stack written as three devices of W = 256 um, nf = 64. It read 0 % at tt but -3.8 % (NMOS branch) at ss_cold and +4.3 % at ff_cold.

## Cause

The kit scales a device's corner threshold shift by (0.035 * 7 / w + 0.965), where w is the instance's own width, not its finger width. Extraction gives every finger as a device of w = 4 um, which gets a 6 % larger shift than one instance of 256 um. The copy also needs the model's default nrd and nrs, which extraction leaves in place of the schematic's 0.29 / W.

## Fix

The bench writes the stack as 8 groups of 8 fingers of 4 um with the model's default S/D resistance, as extraction gives it. The error is now below 1e-5 % at every corner. The drawn stack and its replica are both finger devices, so they agree with each other in the whole IP. A schematic device and a drawn one do not, which matters only while a leaf is still a schematic.
