# Fast-settle release missed with a larger filter capacitance

## Symptom

The second attempt on the tail's noise (design failure note phase-noise-tail-path) made the tail 16/1 units (W = 1728 um, L = 1 um) and kept the 12.8 pF filter capacitor of the first attempt. Its `startup` runs in low-power mode (`signoff sim signoff/okalo.toml startup --at mode=0`, extracted core, 2026-12-25, 00:22 UTC, two of the four samples at each corner) missed two design rows: `fast_settle` gave -4.18% and -4.02% at ss_hot and -2.29% at ss_cold against 2%, and `startup_frequency` gave 2.57 MHz at ss_cold against 2 MHz.

## Cause

While `fs` is held, the tail's mirror diode (400 uA) pulls the tail gate, its filter capacitor and its own gates down from `vdd`. The MIM capacitor is linear, so it loads the whole 1.1 to 1.2 V of the slew, and the 1 um tail and diode added four times their gate capacitance (about 10 and 3 pF) over the last few hundred millivolts. At 150 ns the gate had not reached its final value, and the filter then held the error for its 50 us time constant. The amplitude also grew later (`t90_ns` of 147 to 174 ns against about 95 ns), so the varactor gates were pumped after release.

## Fix

The filter capacitor went back to 6 pF and then to 8.2 pF (64 x 64 um), and the filter resistor went up instead, to 8 MOhm. With this and the larger varactor taps (design failure note phase-noise-tail-path) the four samples at ss_hot gave a release error of -0.20 to -0.43% and a frequency error of 1.69 to 1.83 MHz (00:40 UTC, with 4.1 pF taps and a 6 pF filter capacitor).
