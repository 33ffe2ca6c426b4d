# Band pulled low by the drawn tank wiring

## Symptom

On the first extraction of the drawn core, the `main` bench gave 2.231 GHz at tt in high-performance mode, against 2.4 to 2.4835 GHz for `main_typical` (`signoff sim signoff/okalo.toml main --corner tt`, 2026-12-24).

## Cause

The extraction put 660 fF on `tp` and 646 fF on `tn`. Two met5 bands of about 75 by 225 um carried the tank nets over the whole core and held 160 fF each to `vss`, 60 fF between the nets and 50 to 60 fF to `top`. About 300 fF a side is the MIM capacitors' own plate coupling, which sits in parallel with the coupling and bank capacitors and hardly loads the tank.

## Fix

The bands became single 17 um met5 runs, mirrored and 52 um apart, with `vss` or `top` stripes between the two nets in both pairs. The fixed tank capacitor (0.1 pF) was removed. This brought the shunt load on the tank from about 340 to 212 fF and code 4 to 2.382 GHz, still low. Removing 3 of the 18 varactor cells a side then moved code 4 up by about 32 MHz in the small-signal resonance of the extracted tank (an `.ac` sweep of every code at both ends of `vtune`), while the lowest band edge stays inside the coverage that `band_low` needs at ff_cold.
