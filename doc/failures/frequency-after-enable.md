# Frequency still moving after fast-settle

## Symptom

With fast-settle held for 150 ns after `en`, the frequency 300 ns after enable lay 2 to 12 MHz above the settled frequency of the same sample, against the 2 MHz that the design's own row `startup_frequency` allows. Each figure below comes from `signoff sim signoff/okalo.toml startup` (schematic, low-power, 2 mismatch samples, 2026-12-24), worst sample.

| Version | ss_cold | ss_hot |
| --- | --- | --- |
| Switched taps, varactor 10 kOhm, PMOS 15 kOhm | 12.0 MHz | not run |
| Switched taps, varactor 3 kOhm, PMOS 8 kOhm, bank pull 25 kOhm | 2.09 MHz | 5.55 MHz |
| Varactor tap 3 kOhm, PMOS gates 10 kOhm without a switch, bank pull 8 kOhm | 1.71 MHz | 3.81 MHz |
| As above, with `vbn` at 80 uA | 1.49 MHz | 3.34 MHz |
| PMOS gates 6 kOhm without a switch, `vbn` at 80 uA | 0.91 MHz | 1.75 MHz |

## Cause

Every node that is AC-coupled to the tank follows the tank's common mode, which steps up by about 0.5 V when the tail turns on and falls by tens of millivolts as the amplitude grows. A recorded transient at ss_hot, low-power, with every bias node saved, showed three slow nodes. The PMOS gates, on a settle tap behind 8 kOhm with a 1 um switch, followed with a time constant near 40 ns, and the tank's common mode only rose 70 to 90 ns after `en`, so the gates were still 50 to 60 mV high at release. They then settled over 150 ns, which changed the amplitude by 8% and, through the varactors' large-signal capacitance, the frequency by 7 MHz. The bank pull resistors (25 kOhm against 2.8 pF of switch junction and capacitor) took 70 ns. The tail itself waited for `vbn` to charge the gates of 140 buffer sink units from 40 uA.

## Fix

The PMOS gates have no switch and settle through 6 kOhm in about 30 ns, which also keeps the negative peaks off any switch (FC-6). The bank pull resistors are 8 kOhm. The `vbn` reference runs at 80 uA, so the tail turns on about 15 ns sooner. The varactor gates keep their tap behind 3 kOhm, so their 1.2 MOhm bias, which sets the tuning noise, stays. The cost is about 3% of the tank Q in the PMOS gate resistors and 4% in the varactor taps, and the PMOS gate resistors' noise current is 13 dB under the pair's own rather than the plan's 20 dB. `startup_gain` stayed at 2.21 at ss_hot, low-power (schematic).
