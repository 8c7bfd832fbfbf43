# Drain columns left open by an li erase

## What failed

The first layout with shorter drain li failed LVS with 76 nets in the layout against 12 in the schematic. Every OUT1 column of M2 and M3 was a net of its own. Its extraction had shown 20 fF less on OUT1, which was the open columns and not a real saving.

## Cause

In Magic the diffusion contact types carry their li. The script erased the li over the whole column and painted back the part to keep, which removed the diffusion contacts under it as well. The new li then touched nothing below it.

## Fix

The li is erased only outside the range that is kept. The diffusion contacts are erased from 0.08 um inside that range, so that the li still encloses the last contact (li.5). Before the extracted capacitance of a trial layout is read, the devices on each net are now counted as well.
