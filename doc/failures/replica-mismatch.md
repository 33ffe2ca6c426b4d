# Tail current off by 5% at release in mismatch samples

## Symptom

With mismatch on, the `startup` bench at ss_cold in low-power mode gave tail currents at the release of `fs` from 5% below to 5% above their settled values, against a 2% budget. Without mismatch the error was under 1%.

## Cause

While `fs` was held, a large replica diode set `pbias`. After release the tail gate settled towards the voltage of the one-unit mirror diode and its 2/1 sink. The two diodes and their sinks mismatch by a few millivolts, which the tail's gm/ID of about 10 turns into several percent of current.

## Fix

The mirror diode is the replica: ten units at 200 uA in high-performance mode and eighteen in low-power mode, on all the time. The same devices set `pbias` before and after release, so mismatch no longer moves the tail at release. It cost 180 uA of supply current, which kept the bias inside its 0.3 mA budget, and `okalo_bias` no longer needs `fs`. The diode was later doubled again to settle the tail at ss_hot (see the note on the tail current at release at ss_hot), which takes the bias over its budget.
