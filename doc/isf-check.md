# Impulse sensitivity check against an injected tone

`make isf-check` checks the impulse sensitivity at `tp` against the transistors. It runs outside CI, at tt in high-performance mode on the extracted core, and takes about 2.6 CPU-minutes.

The check runs the `phase_noise` bench's reference transient and impulse chains (code 4, `vtune` = 0.8 V) and fits the sensitivity at `tp`. It then runs two transients of 190 ns from the same start. In one of them a 10 uA sinusoidal current 20 MHz above the carrier flows into `tp` from 40 ns on, and in the other the same source is held at zero. The excess phase of the first against the second, taken from their zero crossings, is fitted from 60 ns on with a sinusoid at 20 MHz plus a constant and a slope. The first harmonic c1 of the sensitivity predicts a peak phase of c1 I / (2 * 2 pi * 20 MHz), and each sideband lies at 20 log10(phi / 2) below the carrier. The two must agree within 1 dB.

## Result

`make isf-check` (2026-12-24, 17:51 UTC) gave these figures.

| Quantity | Value |
| --- | --- |
| Carrier | 2.4523 GHz, 888 mV differential peak |
| c1 at `tp` | 4.152e11 rad/C |
| Peak phase, transistors | 16.985 mrad |
| Peak phase, ISF | 16.519 mrad |
| `sideband_sim_dbc` | -41.42 dBc |
| `sideband_isf_dbc` | -41.66 dBc |
| `sideband_error_db` | +0.24 dB, within the 1 dB limit |

The CPU time was 9.7 s for the reference, 28.5 and 28.8 s for the impulse chains and 44.0 and 44.2 s for the tone transients. The check covers white noise near the carrier entering through c1 at a 20 MHz offset. It does not cover the slow paths, which the bench takes from DC steps, nor the tail's current tone into `top` at 1 MHz that design review CR-1 asks for.
