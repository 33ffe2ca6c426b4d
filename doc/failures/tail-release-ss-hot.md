# Tail current 6 to 8% low at the release of fs at ss_hot

## Symptom

At ss_hot in low-power mode, `startup` gave a tail current at the release of `fs` 6.2 to 7.9% below its settled value over four mismatch samples, against the 2% budget of `fast_settle`. At ss_cold the same bench gave about -1%.

## Cause

The bias chain had not settled when `fs` was released, 150 ns after `en`. The `vbn` reference (one 2/1 unit at 20 uA) charges the gates of more than a hundred sink units and took most of that time; `pbias` followed it, and the tail gate still sat 4 to 5 mV above `pbias` at release. With a tail gm/ID near 10 at ss_hot, those millivolts are several percent of current.

## Fix

The `vbn` reference was doubled to two units at 40 uA. The tail mirror diode and its sink were doubled to twenty units at 400 uA in high-performance mode (thirty-six units in low-power mode), and the fast-settle switches were doubled to W = 8 um. The diode now slews the 10 pF tail gate in about 30 ns and settles it with a 5 ns time constant. `signoff sim signoff/okalo.toml startup` gave -0.24 to -0.11% at ss_hot and -1.66 to -1.25% at ss_cold (four samples each, mode 0).

The bias block now draws 0.45 mA from `vdd` at tt in high-performance mode (an operating point of `okalo_bias` alone with 20 uA at `iref`), over the plan's 0.3 mA; the macro's total at tt in high-performance mode is 4.14 mA (`signoff sim ... current --corner tt`), under the 5.2 mA limit.
