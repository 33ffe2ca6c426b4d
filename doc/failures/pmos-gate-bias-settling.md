# PMOS pair gates held off after enable

## Symptom

After `en` rose, the core drew 0.26 mA instead of 2 mA for about 100 ns at tt, and the tail sat in triode.

## Cause

The PMOS pair's gates are biased through 40 kOhm and coupled to the tank through 2 pF, a time constant of about 100 ns. At enable the tank common mode steps from 0 to about 0.6 V, and the coupling capacitors carry that step onto the gates, which hold the pair near cut-off until the bias resistors discharge them.

## Fix

An NMOS switch from each gate to `vbp` is closed while `fs` is held, so the gates are at their bias when fast-settle ends. `okalo_pairs` gained an `fs` port for it.

## Later change

The switch on each gate conducted on the negative peaks once `fs` was released (FC-6 of the design review), and a switch behind a tap settled too slowly. The gates now settle through 6 kOhm with no switch (design failure note frequency-after-enable).
