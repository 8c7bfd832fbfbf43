# Tone amplitudes read low by half a percent

## What failed

The first cut of the model's amplitude reader integrated each waveform times a cosine and a sine by the trapezoid rule. On a known tone with a simulator's uneven steps (25 points a cycle on average) it read 0.6 % high, and a tone drawn straight between evenly spaced points at 10 ps read 0.5 % low, so each transducer gain carried a bias of about 0.05 dB whose sign depended on the step pattern.

## Cause

Both estimates are only as good as the straight lines between the simulator's points. At 4 GHz and 10 ps a straight-line tone loses sinc^2 of a quarter cycle over 25, which is 0.52 %, and the trapezoid rule adds its own error of the same order on uneven steps.

## Fix

The reader now integrates the straight-line waveform exactly, segment by segment, so its only loss is the known sinc^2 factor (held by a test at 100 points a cycle). The compression runs read the EMF node, IN, OUT1 and RFOUT on one time grid and take every gain as a ratio of those amplitudes, so the factor cancels. The staircase test reads its divider at 0.5 exactly (within 1e-6).
