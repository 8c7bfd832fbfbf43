# A dead circuit passed the start-up row

## What failed

With the start-up kick miswired on purpose, the bias never started on the supply ramp. OUT1 went straight to VDD and stayed there, so the start-up bench read it as settled within 0.09 us, and the power row read 0.02 mW. Both rows passed. The replica_loop bench still gave 66 degrees, because its operating point found the live state that the power-up never reaches.

## Cause

Settling was measured against the run's own final value, whatever it was, and the loop bench trusted its operating point.

## Fix

The start-up bench's bias current is held to at least 50 uA by the project's row startup_bias. The loop benches compare their operating point with their own power-up transient (rows replica_loop_state and rf_loop_state) and need a loop gain well above 1 (replica_loop_live and rf_loop_live). The miswired kick is kept as a planted fault.
