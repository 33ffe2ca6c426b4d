# Replica sink starved at ss_cold

## Symptom

At ss_cold in low-power mode, `pbias` sat 24 to 30 mV above its settled value while `fs` was held, so the tail current at release was 7% low against the 2% budget.

## Cause

The replica's current sink was gated by an NMOS pass device between `vbn` (0.89 V) and the sink gate. With 1.62 V on its gate and its threshold raised by body effect, the pass device could only bring the sink gate to 0.83 V, so the replica drew less than its share and ran at a lower density than the mirror diode.

## Fix

The sink gate stays on `vbn`, and the sink is switched at its source by a wide NMOS driven from `fs`. The mirror diode's own sink has an always-on source device of one twentieth the width, so both see the same drop. The tail current at release then lay within 0.7% of its value 240 ns later at ss_cold and ss_hot in low-power mode, without mismatch. The switched replica was later dropped for the mismatch it brought (see the note on the tail current off by 5% at release); the mirror diode's always-on source device stays.
