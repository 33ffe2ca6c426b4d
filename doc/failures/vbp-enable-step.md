# Tank driven below ground at enable

## Symptom

At every enable the tank nodes fell to about -0.55 V for 40 ns, and the oscillation started late.

## Cause

`vbp` was the output of an inverter on `en`, so it rested at `vdd` while the macro was disabled and fell to 0 V at enable. The 2 pF coupling capacitors of the PMOS pair carried that 1.6 V step onto the tank, where the NMOS junctions clamped it.

## Fix

`vbp` is held at `vss` whether the macro is enabled or not. The PMOS pair is off while disabled anyway, because the tail is off and the common node is discharged.
