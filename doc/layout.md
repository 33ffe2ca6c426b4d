# Core layout

The oscillator core `okalo_core` (pairs, tail with its filter, bank and varactors) is drawn by `layout/okalo_core.py`, a gdstk script that places every device from the kit's layers. `make layout` writes `build/layout/okalo_core.gds`, which is never committed, and `make layout PLOT=1` also writes the plot below. `make extract` runs Magic's extraction through signoff and merges the parallel fingers for the benches (see the design failure note on extraction run time).

![okalo_core layout](okalo_core_layout.png)

The plot was made by `layout/okalo_core.py --plot` from the drawn GDS.

## Floorplan

The cell is mirrored about its vertical axis. The two tank nets run as 17 um met5 runs, 52 um apart, from their ports at the top edge down over the circuits that load them. From the top down you find the PMOS pair with its coupling capacitors and gate-bias resistors, the varactor halves with their coupling capacitors, gate taps and tuning resistor, the NMOS pair, and the three bank slices, bit 2 nearest the ports because its switch carries the most current. The tail, its filter resistor and capacitor, the common-node capacitor and the bit drivers sit on the axis below the tank runs. The control and bias nets, and `vdd` for the varactor wells, come in on met4 lines along the left edge. The varactor rows of both halves share one n-well on `vdd`, with a tap ring around each half; their source-drain stripes cross the axis and meet the tuning resistor's head there.

| Figure | Value | Source |
| --- | --- | --- |
| Size | 250.5 x 299.8 um | printed by the script |
| Area | 0.0751 mm2, against 0.15 mm2 | printed by the script |
| Tank loop series resistance, worst branch (bank bit 0) | 0.937 Ohm, against 1 Ohm | printed by the script from sheet and cut resistances |
| Extracted capacitance on `tp` and on `tn` | 497 fF each, about 300 fF of it between the plates of the MIM capacitors that they drive | `signoff extract signoff/okalo_core.toml okalo_core`, 2026-12-24 |

The loop resistance is computed from nominal sheet values and cut counts, with each stripe fed from one end. It leaves out the switches' on-resistance and the MIM plates' own resistance, and the extraction carries capacitance only, so no bench sees it.

## Matching

Both pairs are single rows of two-finger units in ABBA order about the axis, so the two devices of a pair share one centroid and see the same gradient. A shorted dummy finger closes each end of each row, tied to the row's bulk (`vss` for the NMOS pair, `top` for the PMOS pair), so every active finger has the same neighbours. In each pair the `tp` and `tn` drain stripes are separated by a source stripe, which keeps the direct capacitance between the tank nets at 25 fF. The bank slices, varactor halves, coupling capacitors and gate-bias parts of the two sides are mirror images.

## Verification

`signoff run signoff/okalo_core.toml` checks the cell with KLayout's deck and Magic's full rules, matches it against `netlist/okalo_core.spice` with Magic and netgen, and judges the design's own row `core_gain` on the extraction: the pairs' negative conductance against the loss of the bank, varactors and lumped inductor at code 7, ss_hot, with the low-power tail current. The planted fault `tests/faults/pair_gate_via.patch` drops the via1 cuts of one NMOS gate bar and must fail LVS.
