# Fast-settle replica too weak

## Symptom

In the first cut the tail gate had not reached its bias 150 ns after enable, and the tail current at the release of `fs` was far below its settled value in low-power mode.

## Cause

The replica diode was a few units at the reference current. It could not slew the tail gate and its 10 pF filter capacitor from `vdd` to the bias point in the time allowed.

## Fix

The replica has 20 units at 400 uA (40 units in low-power mode, the same density as the mirror diode), and the switches that connect it were widened.
