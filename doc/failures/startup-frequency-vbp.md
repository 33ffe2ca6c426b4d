# Frequency after enable missed once the varactor well moved to vdd

## Symptom

After the varactor n-well moved to `vdd` (design failure note varactor-depletion-dip, attempt 3), `signoff run signoff/okalo.toml` on the extracted core (2026-12-24, 05:40 UTC) missed the design's own row `startup_frequency` at ss_hot in low-power mode: 1.98 to 2.12 MHz on the four samples against 2 MHz, where the CI run of 04:05 UTC had given at most 1.49 MHz. ss_cold gave 0.39 to 0.40 MHz.

## Cause

The varactor gates hold, for microseconds, whatever the tank's common mode does after `fs` is released, because their tap has a time constant of about 4 us. In the start-up run at ss_hot (`signoff sim` of a copy of the `startup` bench that saves the bias nodes, sample 1), `vbp` was still 11.3 mV above `vss` 150 ns after enable and the PMOS gates' mean 44 mV, both decaying with about 27 ns, so the common node and the tank's common mode rose by about 12 mV after release and left the varactor gates 9.7 mV up at 300 ns against -1.6 mV in the settled run. The tie that holds `vbp` at `vss` was a 1/0.15 NMOS, about 1.5 kOhm in series with the two 6 kOhm gate resistors in parallel. The offset was there before the change; the inversion-mode C-V is steeper at `vtune` = 0.8 V, so the same offset now moves the frequency further, by about 190 MHz/V (2.12 MHz for 11.2 mV in sample 1).

## Fix

The tie is 10/0.15 (about 100 Ohm). The same copy of the bench at ss_hot, sample 1, gave gates 6.2 mV up at 300 ns against -1.0 mV settled (7.2 mV, about 1.4 MHz), with 4/0.15 7.8 mV. The PMOS gates' own 6 kOhm, sized for noise, sets the rest.
