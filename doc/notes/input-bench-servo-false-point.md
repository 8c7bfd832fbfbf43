# Gain bench settled on a false operating point

## What failed

The first run of the input_gain bench on the schematic gave -14.4 dB at tt, with OUT1 at 33 mV, VBP at -8.7 kV and 1.5 mA in the stack. The other four corners were sensible.

## Cause

OUT1 was held at VDD/2 by a linear voltage-controlled source of gain 10,000 driving VBP. Nothing bounded its output, and the operating point found a second solution with VBP far below ground.

## Fix

The servo is a behavioural source that swings VBP only between 0 and VDD (VDD/2 plus VDD/2 times a tanh with a slope of 1000), and the bench sets VBP and OUT1 as nodesets. It gives 7.08 mA and OUT1 within 0.3 mV of VDD/2 at tt on the schematic.
