# Model agreement at ff_cold

## What was seen

The first run of the `tuning` bench with the frequency model, `signoff sim signoff/okalo.toml tuning -j 2` on the extracted core at every locked corner in both modes (2026-12-24, 14:46 UTC, outside CI), gave `model_error_pct` of 0.36 to 0.93% at seven of the eight corner and mode runs, and 1.29% at ff_cold in high-performance mode against the 1% row. There the model reads low at every point, and the error grows with frequency: -0.04% at code 7, 1.4 V and -1.29% at code 0, 0.2 V. At tt in high-performance mode the same trend runs from +0.36% at code 7, 1.4 V to -0.46% at code 0, 0.2 V.

## Cause, as far as it is known

At tt, code 0 and 0.2 V, the resonance from the capacitance over the swing alone was within 0.02% of the transistors, and the harmonic shift of -0.49% took the model to -0.51%. The shift is largest where the swing is largest and the tank capacitance smallest, which is the same place as the error. The capacitance is averaged over the sampled cycle, whose waveform already holds the harmonics, so the shift may count part of the distortion twice. This is not yet shown.


## Second attempt

The records of a new `signoff sim signoff/okalo.toml tuning -j 2` run at every locked corner in both modes (2026-12-24, 17:25 UTC, same sources as the first attempt) were read again offline with four forms of the model. The largest error over the 16 points of each run, worst over the eight runs:

| Capacitance over the swing | Harmonic shift | Worst error | Where |
| --- | --- | ---: | --- |
| weighted by a sinusoid's slope | from the tank voltage | 1.29% | ff_cold, high-performance, code 0, 0.2 V |
| weighted by a sinusoid's slope | none | 0.95% | ss_cold, high-performance, code 7, 1.4 V |
| weighted by the swing's own slope | none | 1.64% | ff_cold, high-performance, code 0, 0.2 V |
| weighted by the swing's own slope | from the tank voltage | 0.98% | ss_cold, high-performance, code 7, 1.4 V |

The first form weights C(theta) by cos^2 theta, which holds only for a sinusoidal swing. In high-performance mode the varactors and pairs distort the swing, and the capacitive current's fundamental then depends on the real slope. The model now takes the slope of the swing and of its fundamental from the Fourier series of the sampled cycle and keeps the part of C v' that lies along v1' (last row). That form is exact for the capacitive current at the fundamental, so the harmonic shift that remains is that of the harmonic currents in the inductor, and it is kept. Dropping the shift with the old weighting also passes, but only because two errors of opposite sign cancel.

Two suspects were ruled out on the same records. Sampling 64 phases instead of 16 moved the error at ss_cold, low-power by under 0.13% (codes 0, 4 and 7). The frequency drifts by 0.5 to 2.4 MHz over the 15 ns read window, under 0.1%.

With the new form every run lies between +0.24% and +0.98%, so `model_agreement` is met, but the margin at ss_cold in high-performance mode is 0.02%. The model reads high at every point, by 0.3 to 0.4% at ss_hot and 0.7 to 0.9% at -20 C, which points at about 1.5% of tank capacitance that the `.ac` misses and that grows at cold. Its cause is not found. The next step is to compare the `.ac` capacitance at one sampled phase with the charge that the transient moves through the same phase, element by element.

## Third attempt

The `tuning` runs of 2026-12-25 gave a worst error of 0.49 to 0.90% in seven of the eight corner and mode runs, and 1.08% at ss_cold in high-performance mode, which missed the 1% row. In high-performance mode the model still read high at every point, by +0.49 to +1.08% at ss_cold and +0.46 to +0.62% at tt.

The capacitance that the `.ac` missed came from its probe. At each sampled phase it drove 1 A into `tp` and out of `tn` while every other forced node was free at AC behind its 1 MH inductor. At the phases where one half of each pair conducts, the tank's common mode and `top` answered the test current through that half, which they never do in the cycle. The capacitance over the swing then read up to 2.6% low at high codes and at cold. The harmonic shift was also too small, not counted twice as first suspected. Its weight (n^2 - 1)/n balances the plain sum of the harmonics' reactive power and gives a third of a van der Pol oscillator's shift. A core current that is a function of the tank voltage balances that power weighted by harmonic number, which gives the weight n^2 - 1.

The `.ac` now holds every forced node through its 0 V source and drives it at its own slope over the cycle, from the trigonometric interpolation of its samples. The record holds (I_tp - I_tn) / 2, whose Im/w is the charge that the tank takes per radian, and the capacitance over the swing is the part of that charge along the fundamental's slope. The deck costs what the old one did. The harmonic shift is weighted by n^2 - 1, and a test checks it against the van der Pol oscillator's known 1 - epsilon^2/16.

Replays that re-ran only the model's `.ac` step on the kept transients of those runs gave -0.13 to -0.20% at ss_cold and -0.16 to -0.21% at tt in high-performance mode, and a worst error of 0.09 to 0.32% over all eight runs. The model now reads slightly low, and the remaining -0.2% is the harmonic-shift formula, which is an approximation. The transistors' frequencies in these figures are those of the kept transients, and the bench's own figures come from its next sign-off run.
