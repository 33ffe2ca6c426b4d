# Solver stopped by the deep n-well diode

## Symptom

The start-up bench stopped with `Timestep too small ... trouble with node "ven#branch"` about 80 ns into its first transient at ss_hot, low-power, mismatch sample 1, on the extracted core (`.ci/run` on a clean clone, 2026-12-24 at 03:01 UTC). At the crossing of fast devices, 1.98 V and 85 C (`make crossings`), the same bench found no operating point with the macro disabled.

## Cause

The buffer carried the follower's p-well to deep n-well junction as the kit's diode `sky130_fd_pr__model__parasitic__diode_pw2dn`, which ngspice warns about at 85 C (`IKR too small - model effect disabled`). The failing sample's deck, run again by hand, stopped at 79 to 81 ns with the diodes and with `method=gear`, and ran through without the two diodes. With the macro disabled the buffer outputs float, and the diodes are the only path that fixes them.

## Fix

The junction is held as a fixed 27 fF from each output to `vdd`, its estimated capacitance at its reverse bias, until the buffer is drawn and extracted. The diode's conduction is not needed, because the junction never forward-biases in operation.
