# Trim that keeps a code whose range starts above the channel

## Symptom

At fast devices, 1.62 V and 85 C with low passives, the trim could keep the upper of two codes for a channel that lies below that code's varactor range. With the logic bench's tables taken at 13 corners (the four of the specification and every crossing of 1.62 and 1.98 V with -20 and 85 C for tt, ss and ff, with the passives of each process corner), `signoff sim signoff/okalo.toml logic` on commit 43b0f6e, which still held the logic of 1c8098e, gave 15 failures in 4108 trims (2026-12-26, 00:41 UTC). Fourteen were at ff_1v62_hot_low and one at ff_1v98_hot_low, and the least distance from a checked channel to the kept code's range was -6.50 MHz. One was a BLE channel. In low-power mode 2438 MHz lay 0.4 MHz below code 4, which was kept where code 5 holds it with tens of MHz to spare.

## Cause

The logic kept code k + 1 only while the target lay in the lowest 11/32 of the step between the counts of k and k + 1 at `vtune` = 0.8 V. The varactors' C-V threshold falls with temperature and with fast devices. Its small-signal midpoint lies at 0.65 V at ff_1v62_hot_low and at 0.97 V at ss_1v98_cold_high (the crossing record), so at 85 C the varactor reaches far above its 0.8 V frequency and little below it, and at -20 C the other way round. At ff_1v62_hot_low code k reaches down only to 0.30 to 0.36 of the step above the count of k + 1, and at ss_1v98_cold_high code k + 1 reaches up only 0.52 of the step. A fixed share had to lie between the two and keep a count of error (4 MHz) and half a target's bin (2 MHz) on each side, which steps of 45 to 76 MHz do not allow. The earlier tables had no corner with fast devices at 85 C.

Holding `vtune` at a voltage that follows `vdd` would not have helped. Between the crossing corners at 1.62 and 1.98 V the midpoint moves by only 19 mV (ff, 85 C) and 31 mV (ss, -20 C), while temperature and process move it by 320 mV.

## Fix

The reaches that bind are nearly fixed in MHz while the steps are not. The reach down binds at fast devices with low MIM capacitance, whose steps are 45 to 57 MHz, and the reach up at slow devices with high MIM capacitance, whose steps are 64 to 76 MHz. In the tables code k + 1 reaches at least 33.4 MHz above its count, and code k reaches down to within 20.3 MHz of that count. The logic now keeps k + 1 while the channel lies at most 28 MHz above its count and k beyond. Where the search's 8 us count leaves the channel within two counts of 28 MHz, code k + 1 is counted again over 32 us, in which one count is 1 MHz.

Five rules were tried in a Python emulation of the search and the choice (ad hoc, 2026-12-26, not in the repository), with every window at the floor or ceiling of its count after a skew of one count, on the 26 tables.

| Rule | Least margin |
| --- | --- |
| 11/32 of the step on the 8 us counts | -7.58 MHz |
| the best share on the 8 us counts (14/32 or 15/32) | -0.16 to -0.36 MHz |
| 28 MHz on the 8 us count of k + 1 | -0.16 MHz |
| 15/32 of the step on 32 us counts of both codes | 3.64 MHz |
| 28 MHz with the 32 us count of k + 1 near the threshold | 5.04 MHz |

The last keeps at least 3.84 MHz when the 0.8 V points of the tables move by up to 3 MHz against the ends of their range, which is more than the tables' own error. The logic bench on commit 87025df gave no failure in 4108 trims, with a least margin of 5.04 MHz, 1449 fine windows and a longest trim of 57.31 us (`signoff sim`, 2026-12-26, 00:43 UTC).

## Not mended

At fast devices with high passives, 1.62 V and 85 C (ff_1v62_hot_high), code k reaches down only to 31.7 to 38.6 MHz above the count of k + 1, which is beyond the 33.4 MHz that code k + 1 reaches up at ss_1v98_cold_high. No threshold on the counts at 0.8 V serves both corners. The bench run with `vvp` on tables from `tuning` runs at that corner (2026-12-26, 00:22 to 00:24 UTC) gave 38 failures with the new logic and 64 with the old, with least margins of -7.11 and -15.11 MHz. A hold voltage that follows the varactors' threshold, or a check that the PLL has locked after `ready`, would be needed, and either changes what the logic asks of the PLL. The item stands in `signoff/pending`.
