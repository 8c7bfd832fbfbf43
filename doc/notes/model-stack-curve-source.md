# Stack curve read from the run it was held to

## What failed

Design review row 17. The model took the stack's large-signal curve at OUT1 from the whole IP's staircase transient, and the row model_compression held the model to a short transient of the same whole IP. Only the buffer's curve came from a run of its own, so a fault on the stack's path moved both sides of model_compression alike and could only show on ip1db.

## Cause

The whole IP's staircase already loads the stack with the real buffer and drives it from the real input network, so the stack's curve was read at OUT1 inside it and the stack had no block run of its own.

## Fix

The stack with its feedback now has its own block transient. IN is driven from the input network's Thevenin equivalent at 4 GHz, taken from the input network's two-port (open-circuit voltage and source impedance behind the pad, the coupling capacitor and Lg), and OUT1 carries the real buffer into 50 ohm. The IP's own bias cells bias it, and the same injected currents shift OUT1 to both ends of the stack_offset window. The whole IP keeps a short transient at -40 dBm and the judged level, which model_compression and transistor_compression read. The low gain setting runs the same way from its own block runs.

With the planted fault `follower_levels.patch` (VBSF 0.26 V low at ss_hot), a run of the model bench at ss_hot gave an input P1dB of -24.6 dBm on the schematic leaves and -22.8 dBm with the four drawn leaves extracted, and model_compression read 0.57 and 0.33 dB, so the block curve and the whole IP now part when the stack's feedback clips. On the design itself they agree within 0.15 dB in both settings at every corner on the schematic leaves, and within 0.19 dB with lna_input, lna_buffer and lna_replica extracted.
