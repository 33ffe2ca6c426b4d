# Frequency and phase-noise model

## Frequency

The model gives the oscillation frequency of every bank code at both ends of `vtune` from the tank's admittance, not from the period of the transient. The `tuning` bench computes it at its own corner and mode, on the same netlists as its transients (the extracted core beside the schematic bias, buffer and inductor), and prints `model_error_pct`, the largest difference between the model and the transistors over the 16 points.

For each point the model takes the last whole cycle of the running transient and samples every node that carries the swing or an AC-coupled bias at 16 evenly spaced phases, phase 0 being a rising zero crossing of `tp - tn`. The nodes are the tank nets, the common node, the PMOS and varactor gates and their taps, the tail gate, the varactor source and drain, the bank switch nodes and the buffer's gates. At each phase an `.ac` of the whole oscillator without its inductor holds those nodes at their sampled values through 1 MH inductors, which pass the DC value and open at the carrier, and drives a 1 A test current into `tp` out of `tn`. The differential capacitance C = Im(Y)/w is read from 2 to 3 GHz.

The capacitance over the swing is the phase samples weighted by the square of the swing's slope, C_eff = mean(2 C(theta) cos^2 theta), which is the fundamental charge of a nonlinear capacitance under a sinusoidal swing. The tank's zero-phase frequency then follows from C_eff(f), the inductor's series loss and its pad capacitance (read from the `okalo_inductor` subcircuit), w^2 = 1/(L C) - (R_s/L)^2 at constant C. The harmonic (Groszkowski) shift, df/f = -1/2 sum ((n^2 - 1)/n) (V_n/V_1)^2 over the tank voltage's harmonics 2 to 5, is subtracted last. The harmonics are taken over whole cycles of the same record.

Averaging C over the cycle matters. The varactors and the pairs' capacitance move strongly with the swing, and the small-signal capacitance at the mean operating point puts the frequency 4 to 10% low (an experiment at tt, high-performance mode, codes 0, 4 and 7).

The bench writes `model_table.txt` beside `tuning_table.txt`, with the transistors' and the model's frequency of every point.

## Phase noise

The phase-noise model is not complete. Its parts are product code with unit tests: the impulse sensitivity extractor (`okalo/isf.py`), which takes the excess phase of an injected transient against its reference from interpolated zero crossings, and the combination of white, slow, near-harmonic and tuning-node noise sources through the sensitivity (`okalo/pnoise.py`). The `phase_noise` bench that runs the impulse transients and `.noise` at the sampled phases is not built yet, so the rows `phase_noise_hp`, `phase_noise_lp` and the stretch row `tail_filter` have no figure.
