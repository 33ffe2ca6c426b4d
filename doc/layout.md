# Core layout

The oscillator core `okalo_core` (pairs, tail with its filter, bank and varactors) is drawn by `layout/okalo_core.py`, a gdstk script that places every device from the kit's layers. `make layout` writes `build/layout/okalo_core.gds`, which is never committed, and `make layout PLOT=1` also writes the plot below. `make extract` runs Magic's extraction through signoff, merges the parallel fingers for the benches (design failure note extraction-run-time) and compares the merged instances with the schematic (see Verification).

![okalo_core layout](okalo_core_layout.png)

The plot was made by `layout/okalo_core.py --plot` from the drawn GDS, and `make layout PLOT=1` redraws it.

## Floorplan

The cell is mirrored about its vertical axis. The two tank nets run as 22 um met5 runs, from their ports at the top edge down over the circuits that load them. From the top down you find the PMOS pair with its coupling capacitors and gate-bias resistors, the varactor halves with their coupling capacitors, gate taps and tuning resistor, the NMOS pair, and the three bank slices, bit 2 nearest the ports because its switch carries the most current. The tail, its filter resistor and capacitor, the common-node capacitor and the bit drivers sit on the axis below the tank runs. The tail's 108 fingers of 16/1 lie in one row, closed at each end by 23 fingers of the same size that form the gate's MOS capacitor, with source and drain on `vdd`. The 7.3 mm filter resistor is folded in 60 um segments beside the 48 x 48 um filter capacitor. The control and bias nets, and `vdd` for the varactor wells, come in on met4 lines along the left edge. Each varactor half is two rows of 50 fingers of 6/0.15. The rows of both halves share one n-well on `vdd`, with a tap ring around each half; their source-drain stripes cross the axis and meet the tuning resistor's head there. The 42 x 70 um gate tap capacitors sit beside the varactor coupling capacitors.

| Figure | Value | Source |
| --- | --- | --- |
| Size | 352.6 x 340.8 um | printed by the script |
| Area | 0.1202 mm2, against 0.15 mm2 | printed by the script |
| Tank loop series resistance, worst branch (bank bit 0) | 0.894 Ohm, against 1 Ohm | printed by the script from sheet and cut resistances |
| Extracted capacitance on `tp` and on `tn` | 506 fF each, about 300 fF of it between the plates of the MIM capacitors that they drive, 25 fF between the two | `make extract`, 2026-12-25, 01:28 UTC |

The loop resistance is computed from nominal sheet values and cut counts, with each stripe fed from one end. It leaves out the switches' on-resistance and the MIM plates' own resistance. The extraction carries capacitance only, so the top level `okalo_vco` adds the loop resistance as `rw_tp` and `rw_tn`, half on each side between the core's tank pins and the inductor, and the frequency model adds the same resistors to the inductor's series loss (Frequency and phase-noise model, Frequency). They hold 0.894 Ohm in all, the worst branch that the script prints. The taller floorplan of the quieter tail first brought the worst branch to 1.101 Ohm with 17 um runs, so the runs were widened to 22 um.

## Matching

Both pairs are single rows of two-finger units in ABBA order about the axis, so the two devices of a pair share one centroid and see the same gradient. A shorted dummy finger closes each end of each row, tied to the row's bulk (`vss` for the NMOS pair, `top` for the PMOS pair), so every active finger has the same neighbours. In each pair the `tp` and `tn` drain stripes are separated by a source stripe, which keeps the direct capacitance between the tank nets at 25 fF. The bank slices, varactor halves, coupling capacitors and gate-bias parts of the two sides are mirror images.

## Verification

`make extract` fails when a merged instance differs from the schematic in width, length or finger count. Shorted dummies are left out of the comparison, because the schematic does not list them. The schematic therefore carries every device with its drawn finger width, split as the merge splits a group of fingers, into the fewest instances of at most 48 fingers that differ by at most one finger (the tail, for example, as three instances of 36 fingers of 16 um).

`signoff run signoff/okalo_core.toml` checks the cell with KLayout's deck and Magic's full rules, matches it against `netlist/okalo_core.spice` with Magic and netgen, and judges the design's own row `core_gain` on the extraction: the pairs' negative conductance against the loss of the bank, varactors and lumped inductor at code 7, ss_hot, with the low-power tail current. The planted fault `tests/faults/pair_gate_via.patch` drops the via1 cuts of one NMOS gate bar and must fail LVS.
