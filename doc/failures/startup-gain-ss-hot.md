# Start-up gain short of twice the loss at ss_hot

## Symptom

At ss_hot in low-power mode at code 7, `main` printed a ratio of 1.80 between the pairs' small-signal negative conductance and the tank's loss, against a target of 2.

## Cause

The inductor alone accounts for about 97% of the tank's loss at 2.18 GHz (3.0 of 3.1 mS), so the loss cannot be lowered in the tank. The pairs, at 1 mA and 85 C, gave 5.6 mS.

## Fix

The low-power tail current was raised to 1.1 mA (eight diode units join in low-power mode instead of ten), the NMOS pair was widened from 120 to 168 um, and the PMOS coupling capacitors were raised from 2 to 2.8 pF. The ratio rose to 2.03 (`signoff sim ... main --corner ss_hot`). After the bias chain was doubled (see the note on the tail current at release at ss_hot), the CI run of 2026-12-23 at 22:58 UTC gave 2.11. A wider PMOS pair was tried and lowered the ratio, because its junctions added more loss than gm.
