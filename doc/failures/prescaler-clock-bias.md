# Prescaler latch stuck at a 0.6 V clock common mode

## Symptom

The first prescaler load, with its clock pair DC-coupled to the buffer, stopped dividing with the clock common mode at 0.6 V.

## Cause

A clock pair over a tail current source needs 0.69 to 0.77 V of V_GS at the slow corners, so a 0.6 V common mode leaves the tail no headroom.

## Fix

The prescaler load couples its clock inputs through 0.2 pF and biases them inside, as a prescaler on the PLL side would. The buffer's output common mode of 0.6 to 0.8 V is still checked, because it sets the headroom of the buffer's own sinks.
