# Tank loop resistance over budget after the tail grew

## Symptom

After the tail became 108 units of 16/1 with its gate capacitor's fingers at both ends of the row and the varactor taps grew to 42 x 70 um, `python3 layout/okalo_core.py` printed a worst tank-loop branch of 1.101 Ohm (bank bit 0), against the budget of 1 Ohm, on 2026-12-25. The top level still carried the 0.937 Ohm of the earlier floorplan, so the benches saw less wiring than was drawn.

## Cause

The cell grew from 299.8 to 340.8 um in height, and the 17 um met5 tank runs from the ports at the top edge down to bank bit 0 grew with it, which added 0.164 Ohm to every branch below the PMOS pair.

## Fix

The met5 runs are 22 um wide. The script now prints 0.894 Ohm for the worst branch, the top level carries that value (0.447 Ohm a side), and the sign-off run of commit 83084f8 was made with it. Any change that moves the floorplan must be followed by the printout and the top level's `rw_tp` and `rw_tn`.
