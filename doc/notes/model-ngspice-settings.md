# Model decks that disagreed with the benches outside signoff

## What failed

Run by hand in a scratch folder at tt, the model's deck of the whole IP gave S21 at 4 GHz 0.12 dB above, and a noise figure 0.06 dB below, what the same deck gave when signoff started the model. The deck, the corner header and the cells were the same files.

## Cause

signoff runs ngspice with its own start-up file, which sets `ngbehavior=hsa` among other options, and a deck run outside signoff reads no such file. A start-up file holding that one line reproduces signoff's noise spectrum exactly, so the kit's models evaluate differently under it.

## Fix

No change to the model. Its decks run under the start-up file that signoff gives the command, the same that every bench deck gets, and the model's noise figure of the whole IP matches the sparam bench's at tt to four places (3.7923 dB). Figures of the model are only taken from runs that signoff starts.
