# Varactor gates drift further after release with the well on vdd (open)

## Symptom

With the varactor n-well on `vdd` (design failure note varactor-depletion-dip, attempt 3), the `settle_taps` bench of `signoff/okalo_settle.toml` (ff_hot: fast devices, 1.98 V, 85 C, low passives; high-performance mode) gave the varactor gates' mean at -9.04 mV 2 us after release, with a drift of -7.51 mV over the run (`make signoff`, 2026-12-24, 06:14 UTC, extracted core). The design's own row `varactor_gate_bias` (within 20 mV at 2 us) is met. Before the change the same bench gave -1.76 mV and a drift of -0.59 mV.

A copy of the bench run for 8.1 us on the extracted core (`signoff sim`, 2026-12-24, 08:27 UTC) gave the mean at 1 to 8 us as -5.2, -8.7, -11.4, -13.4, -15.0, -16.1, -17.0 and -17.6 mV. The steps shrink by about 0.76 a microsecond, the gate tap's own time constant (about 1 MOhm with about 4 pF), so the mean settles near -19.5 mV by extrapolation, inside the 20 mV limit with little margin. At the C-V's slope near `vtune` = 0.8 V that is a frequency shift of about 4 MHz over about 10 us, slow enough for the PLL to follow, but a shift that the row was meant to keep small.

## What was found

- The well causes it: the 2.1 us bench on the schematic core gave a drift of -6.82 mV with the well on `vdd` and -0.76 mV with the well on the source and drain, the rest of the circuit the same (`signoff sim ... --schematic`, 2026-12-24, 09:08 UTC).
- One varactor side alone, driven from an ideal 0.55 V sine about 0.5 V through its coupling capacitor, with its series resistor, tap, bias resistor and off switch, drifted by under 1 mV in 6 us with the well on either node. So the DC current that holds the tap near -19.5 mV comes from the varactors' interaction with the rest of the oscillator, not from the tap parts alone.
- The kit's pfet_01v8 model gives no DC gate current at these biases.

## Status

Open. The row is met at the time the plan sets; the cause is not yet found. Next: save the tap, gate, `vsd` and tank common mode over the 8 us run, and compare the mean current in the 1.2 MOhm bias resistor with the switch's drain current.
