# Start-up pull-up outside the ss model bins

## What failed

The ss run at -40 C aborted during parameter checking with `Fatal: Pclm = -0.00102272 is not positive` on the start-up pull-up MS1 (pfet_01v8, W 0.42, L 20).

## Cause

The ss section's bin for that geometry gives a negative CLM parameter at -40 C. The tt section accepts it, so the fault only shows at the corner.

## Fix

MS1 is W 0.42, L 10. It still draws under 2 uA, and the ss bin is valid at -40 C. A one-device check at ss and -40 C is worth running for any new long-channel geometry.
