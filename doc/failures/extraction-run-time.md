# Benches too slow on the extracted core

## Symptom

The first `main` run on the extracted core at tt had not finished after 28 CPU-minutes per mode, where the schematic took under 2.

## Cause

Magic lists every finger of a multi-finger device as an instance of its own, so the 110 instances of the schematic became 694, and the transient evaluated each one. It also lumps a node's whole junction area onto one of the fingers.

## Fix

`scripts/merge_fingers.py` merges the fingers that share all four nodes, the model, the length and the finger width into multi-finger instances of at most 48 fingers, and shares each node's junction area and perimeter over the merged instances by width. The parasitic capacitors and every other device are kept as Magic wrote them. `make extract` writes the merged netlist, and `signoff/okalo.toml` names it in the core's `extracted` key, so signoff checks that it matches the schematic before any bench uses it. The same `main` run then took 3 minutes a mode.
