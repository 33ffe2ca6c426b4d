# Buffer gain and bias headroom with the follower body on vss

## Symptom

With the follower body on `vss`, the buffer gain fell to about 0.75 and `vbb` had to sit near 1.5 V, more than its PMOS feed could supply at 1.62 V.

## Cause

Body effect raises the follower's threshold by the output common mode (0.7 V) and lowers its gain by gmb.

## Fix

Each follower has its body tied to its source, which places it in its own deep n-well in layout. The replica device in `okalo_bias` has its body tied the same way. The deep n-well capacitance at the outputs is not in the schematic yet.
