# Tail filter gains nothing at 100 kHz

## What was seen

The `phase_noise` bench runs the high-performance estimate a second time with a 0 V source across the tail filter's resistor (from `pbias` to the tail gate). In the runs of 2026-12-24 (17:38 to 17:46 UTC, `signoff sim signoff/okalo.toml phase_noise --at mode=1`, extracted core), `filter_gain_100k_db` was -0.54 dB at tt, -0.23 at ss_hot, +0.24 at ss_cold and -0.86 at ff_cold, against the stretch row's 4 dB. At tt the tail gate carried 46.6 nV/sqrt(Hz) at 100 kHz with the filter and 43.9 without it, and 5.0 against 19.4 nV/sqrt(Hz) at 1 MHz, so the filter gains 10 dB at 1 MHz.

## Cause

The 250 kOhm resistor makes about 64 nV/sqrt(Hz), and at 100 kHz, only 1.5 times the filter's corner, most of it reaches the gate. What the filter removes of the bias mirror's noise it adds back with its own, as design review CR-2 found by `.noise` alone.

## Fix

The filter's corner is now near 1 kHz: 8 MOhm with the tail's own gate, a MOS capacitor of 46 tail fingers and a 4.6 pF MIM, about 20 pF in all (design failure note phase-noise-tail-path, attempt 5). In the `phase_noise` runs of `signoff run signoff/okalo.toml` (2026-12-25, 01:39 UTC, commit 83084f8) the tail gate carried 3.45 to 4.16 nV/sqrt(Hz) at 100 kHz with the filter in place and 40.0 to 43.8 with its resistor shorted, and `filter_gain_100k_db` was 10.11 dB at ss_hot to 18.56 dB at ff_cold, so the stretch row is met at every corner.
