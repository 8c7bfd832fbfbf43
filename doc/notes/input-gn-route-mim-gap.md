# Rbn left open by a route into the MIM row gap

## What failed

LVS of the first complete lna_input, which still had Cn and Cp as 2 x 2 arrays, reported 13 nets in the layout against 12 in the schematic, with one end of Rbn on a net of its own and GN short of it.

## Cause

The metal4 from Rbn's lower end met Cn's left top-plate strip at the height of the gap between the array's two rows. The generator's strip is narrower there than over the units, so the route stopped short of it, although the two bounding boxes overlapped.

## Fix

The route now climbs about 3 um before it turns, and meets the strip over the upper unit. LVS matches, and the same check was made for the GP route to Cp, which already lands over a unit.
