# Trim switches compressed the code range

## What failed

With NMOS switches in the drains of the trim units, passing IBN (about 0.84 V), the steps at tt were 6.2 % but at ss, -40 C and 1.71 V they fell to 1.6 to 4.2 % and varied from step to step. Code 7 gave only 1.19 times code 0 instead of 19/12.

## Cause

An NMOS switch passing 0.84 V from a 1.71 V gate has about 0.1 V of overdrive at slow and cold once body effect is counted. Its drop pushed the unit PMOS devices out of saturation, and the wider base switch lost less than the narrow bit switches.

## Fix

The switches are PMOS devices in the sources of the mirror units, driven by their own inverters, at 8 um of switch a unit. Every other mirror branch, the core diode included, gets an always-on copy at the same density, so that every unit sees the same source drop. Without the copy in the core, IBN came out 12 % low at tt. The steps are now 6.2 % at tt and at slow and cold.
