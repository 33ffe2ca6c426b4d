# Start-up gain short once the tank wiring was counted

## Symptom

With the tank loop's wiring resistance in the top level (design review CR-5, 0.937 Ohm then), `signoff run signoff/okalo.toml` on the extracted core (2026-12-25, 00:54 UTC) missed the design's own row `startup_gain` at ss_hot in low-power mode: 1.91 against 2, where the CI run of 99e219b had given 2.15.

## Cause

The wiring adds to the inductor's 5.13 Ohm series loss, which is most of the tank's loss at code 7, so the loss that the pairs must overcome grew by about a tenth. Nothing else in the gain bench changed.

## Fix

The low-power mirror adds eight diode units instead of twelve, which raises the low-power tail from about 1.35 to 1.54 mA. `signoff sim signoff/okalo.toml gain --corner ss_hot --at mode=0` then gave 2.11 (01:18 UTC). The low-power supply current rises by about 0.2 mA, which the unmet design row `supply_current_lp` already lists. The tank runs were later widened, so the wiring is now 0.894 Ohm.
