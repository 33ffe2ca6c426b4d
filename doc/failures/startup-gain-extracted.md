# Start-up gain short on the extracted core

## Symptom

The design's own row `startup_gain` (the pairs' negative conductance at least twice the tank's loss at code 7, ss_hot, low-power) gave 1.92 in `.ci/run` on a clean clone at 03:48 UTC on 2026-12-24, the first full run on the extracted core. The schematic had given 2.21.

## Cause

The PMOS gate resistors (6 kOhm) and the varactor gate taps (3 kOhm) that settle the bias nodes after enable took about 7% of the tank Q, and the extraction added the drawn wiring's loading on the tank. The low-power tail current (1.2 mA) had been sized when the ratio stood at 2.11 with the first cut's gate bias.

## Fix

The low-power mirror adds twelve diode units instead of sixteen, which raises the low-power tail current to about 1.3 mA. `signoff sim signoff/okalo.toml gain --corner ss_hot --at mode=0` on the extracted core then gave 2.11. The low-power supply current rises by about 0.15 mA, which the unmet design row `supply_current_lp` already lists.
