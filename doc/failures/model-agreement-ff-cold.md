# Model agreement at ff_cold

## What was seen

The first run of the `tuning` bench with the frequency model, `signoff sim signoff/okalo.toml tuning -j 2` on the extracted core at every locked corner in both modes (2026-12-24, 14:46 UTC, outside CI), gave `model_error_pct` of 0.36 to 0.93% at seven of the eight corner and mode runs, and 1.29% at ff_cold in high-performance mode against the 1% row. There the model reads low at every point, and the error grows with frequency: -0.04% at code 7, 1.4 V and -1.29% at code 0, 0.2 V. At tt in high-performance mode the same trend runs from +0.36% at code 7, 1.4 V to -0.46% at code 0, 0.2 V.

## Cause, as far as it is known

At tt, code 0 and 0.2 V, the resonance from the capacitance over the swing alone was within 0.02% of the transistors, and the harmonic shift of -0.49% took the model to -0.51%. The shift is largest where the swing is largest and the tank capacitance smallest, which is the same place as the error. The capacitance is averaged over the sampled cycle, whose waveform already holds the harmonics, so the shift may count part of the distortion twice. This is not yet shown.

## Next step

Print the model with and without the harmonic shift at every point of every corner, and take the shift from the core current's harmonics (the inductor current less the capacitive currents) instead of the tank voltage's. The row stays on the pending list with this attempt recorded.
