# Tank capacitors and varactors

The tuning elements of the oscillator tank are part of the drawn core `okalo_core`: a 3-bit binary switched-capacitor bank for band selection and a pair of inversion-mode PMOS varactors for fine tuning. They connect across the tank nodes `tp` and `tn`, in parallel with the inductor and the cross-coupled pairs. The drawn tank wiring takes the place of the fixed capacitor that the first cut had.

| Port | Direction | Function |
| --- | --- | --- |
| vdd | supply | bit drivers and off-state bias of the bank |
| vss | supply | ground, varactor gate bias, substrate |
| tp, tn | analog | tank nodes |
| vtune | input | tuning voltage from the PLL loop filter, 0.2 to 1.4 V |
| b0, b1, b2 | input | band code, CMOS levels at vdd |

## Band code

A bit at 1 connects its capacitors, so the capacitance rises with the code and the frequency falls. Code 7 is the lowest band. Bit k carries 2^k units, and one unit adds 80 fF of differential capacitance at tt (69 fF at ff_cold, 92 fF at the ss corners, which follow the MIM capacitor's own spread).

Each branch is a capacitor from each tank node to a floating node, with one NMOS switch between the two floating nodes. Two inverters per bit drive the branch. The first gives the complement of the bit, which returns the two 8 kOhm pull resistors of the floating nodes. The second drives the switch gate. An on branch therefore has its switch gate at vdd and its channel at vss. An off branch has its gate at vss and its floating nodes at vdd, so the switch junctions stay reverse-biased. Neither state draws static current. The pull resistors, the bit 2 capacitors and the switch junctions give a time constant of about 25 ns, so the step that enable puts on the floating nodes is gone while `fs` is held.

## Varactors

The varactors are inversion-mode pfet_01v8 devices: source and drain are tied together at one node (`vwell`), which is fed from `vtune` through a res_high_po resistor of about 250 Ohm, and the n-well sits on `vdd`. Their gates are AC-coupled from `tp` and `tn` through 2.5 pF MIM capacitors and reach a tap through 3 kOhm. A 5.9 pF MIM capacitor holds the tap still at the carrier, 1.2 MOhm biases it to vss, and an NMOS switch shorts it to vss while `fs` is held, which settles the gates in about 11 ns. The switch sits on the tap because a gate swings up to 0.5 V below vss, where an off switch on it would conduct and pump the gate's mean. The tap capacitor is large so that it takes the bias resistor's noise off the gates and holds them closer to their bias after `fs` is released. Raising `vtune` inverts the channel, so the capacitance rises with `vtune` and the frequency falls. With the well above the channel the surface can't accumulate, so the capacitance never falls with `vtune`; with the well on the source and drain, as in the first cut, it fell through depletion between 0.2 and 0.3 V at ss_cold (design failure note varactor-depletion-dip). The supply now reaches the channel through the body effect, which raises the frequency with `vdd` and so cancels part of the pairs' own pushing, which lowers it.

Each side has 600 um of varactor in fingers of 6/0.15. The layout draws a side as two rows of 50 fingers, and the schematic lists it as three instances of 34, 33 and 33 fingers, which is how `make extract` merges the drawn fingers. The PMOS model gives each instance a fixed body resistance network, regardless of its width, so a single instance of the whole 600 um would show a Q near 10 in depletion. The layout gives each half of the array its own well tap ring on `vdd`, around both of its rows, and the source-drain stripes of every row reach the tuning resistor on the cell's axis.

## Sizes

| Element | Size | Reason |
| --- | --- | --- |
| Bank unit capacitor | 9.9 x 9.9 um, 0.2 pF, one per side | 80 fF differential step at tt |
| Bank unit switch | nfet_01v8_lvt, 120/0.15 in 15 fingers of 8 um, bit 1 in 30 fingers and bit 2 in two instances of 30 | on-state branch Q above 50 at ss_hot |
| Bank pull resistors | res_high_po 0.35 x 8.5 um, 8 kOhm | settling within the fast-settle hold, under 1% of the tank's loss |
| Varactor | pfet_01v8, n-well on `vdd`, 600/0.15 per side in fingers of 6 um, three instances of 34, 33 and 33 fingers | code 4 near 2.43 GHz at tt once the drawn wiring is counted |
| Varactor coupling | 35.2 x 35.2 um, 2.5 pF | 2.5 times the largest varactor capacitance |
| Varactor gate series resistor | res_high_po 0.35 x 3 um, about 3 kOhm | 11 ns settling while `fs` is held, about 4% of the tank Q |
| Varactor gate tap | 42 x 70 um MIM, about 5.9 pF, and res_high_po 0.35 x 1200 um, 1.03 to 1.36 MOhm | keeps the swing off the switch and the bias resistor's noise off the gates |
| Tuning resistor | res_high_po 8 x 5 um, about 250 Ohm | with the PLL's 500 Ohm source, its noise through a K_VCO of about 215 MHz/V stays near its phase-noise budget line (at 710 Ohm it gave a third of the tuning share at ff_cold) |

To move the band, change the varactor width or the unit capacitor, because the drawn wiring is the fixed capacitance. To change the step, scale the unit capacitors and the unit switch together, so that the branch Q is held. The tuning span scales with the varactor width.

The schematic carries the switch and varactor fingers as drawn (8 um and 6 um), and `make extract` fails when a merged instance of the extraction differs from the schematic in width, length or finger count (see Core layout, Verification). On the schematic at tt, the `gain` and `varactor_cv` benches gave 1% less tank loss at code 7 with the drawn fingers than with the 2 um and 1 um fingers of the first schematic (3.02 against 3.05 mS), and 4% more varactor span (168 against 161 fF).

## Results

The table below comes from the first cut, before the core was drawn, and is kept as a guide to the bank's corner spread. All figures are differential, at 2.44 GHz, from a block-level AC analysis with `tp` and `tn` driven in antiphase around a common mode of 0.65 V and the bit inputs at vdd or 0. That analysis was run once while the block was designed and is not part of the sign-off benches, except for the last two rows, which `varactor_cv` repeats in every sign-off run. It was run with a fixed capacitor of 0.31 pF, which the drawn core no longer has, so the first five rows lie about 0.31 pF above the block's own capacitance, while the drawn wiring and the pairs, now wider, add capacitance outside the block. The branch Q is taken from the change in admittance between code 2^k and code 0 at vtune = 0.8 V. The frequencies assume 3 nH and 0.3 pF outside the block, as a guide only.

| Figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| Code 0, vtune 0.2 V (pF) | 0.673 | 0.736 | 0.723 | 0.620 |
| Code 0, vtune 1.4 V (pF) | 0.813 | 0.877 | 0.877 | 0.751 |
| Code 4, vtune 0.8 V (pF) | 1.099 | 1.218 | 1.174 | 0.985 |
| Code 7, vtune 0.2 V (pF) | 1.237 | 1.384 | 1.372 | 1.105 |
| Code 7, vtune 1.4 V (pF) | 1.377 | 1.525 | 1.526 | 1.237 |
| Bank step, bit 0 (fF) | 80.0 | 91.9 | 92.0 | 69.0 |
| Smallest varactor span over the codes (pF) | 0.140 | 0.141 | 0.154 | 0.131 |
| Smallest branch Q, on | 103 | 58 | 86 | 175 |
| Smallest tank capacitance Q | 160 | 103 | 136 | 225 |
| Frequency range, code 7 at 1.4 V to code 0 at 0.2 V (GHz) | 2.24 to 2.95 | 2.15 to 2.85 | 2.15 to 2.87 | 2.34 to 3.03 |
| Smallest varactor tuning range over the codes (MHz) | 100 | 88 | 97 | 107 |
| Smallest overlap of adjacent codes (MHz) | 44 | 32 | 40 | 52 |
| `cv_v_mid` (V) | 0.65 | 0.59 | 0.79 | 0.72 |
| `cv_monotonic` | 1 | 1 | 0 | 0 |

In the first cut the 1.2 MOhm gate-bias resistors sat directly on the gates and cost less than 0.01% of the tank Q. The 3 kOhm series resistors of the settle taps now cost about 4%.

## C-V testbench

The `varactor_cv` testbench holds the bank at code 0, steps `vtune` from 0 to 1.6 V in 25 mV steps and runs an AC analysis at 2.44 GHz at each step. It prints the differential capacitance at 0.2 and 1.4 V in fF (`cv_c_low_ff`, `cv_c_high_ff`), their difference (`cv_span_ff`), the `vtune` at which the capacitance is half-way between them (`cv_v_mid`) and whether it never falls between 0.2 and 1.4 V (`cv_monotonic`). The figures in the table above come from this testbench, and they are the same in both modes. It prints no figure when the sweep is incomplete.

## C-V with the well on vdd

The table under Results was taken with the n-well on the source and drain, and its last two rows show the dip that made `varactor_monotonic` fail. With the n-well on `vdd`, `varactor_cv` on the extracted core gave `cv_monotonic` = 1 at all four corners and `cv_v_mid` from 0.771 to 0.940 V, highest at ss_cold (`signoff run signoff/okalo.toml`, 2026-12-24, 06:14 UTC). On the schematic the span at ss_cold grew from 139 to 170 fF. The larger span raised the least code overlap from 35.8 to 68.3 MHz in the same run, and the frequency at code 4 and 0.8 V rose from 2.422 to 2.453 GHz, still inside the band, so the bank was left as it was.
