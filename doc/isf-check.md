# Impulse sensitivity check against injected tones

`make isf-check` checks the `phase_noise` bench's sensitivities against the transistors with two injected tones. It runs outside CI, at tt in high-performance mode on the extracted core (code 4, `vtune` = 0.8 V), and takes about 12 CPU-minutes and 5.5 minutes of wall time.

The check runs the bench's reference transient, its 0.1 mA step at `top` and its impulse chains, and fits the sensitivity at `tp` and at `top`. Each tone then runs in a pair of transients from the same start, one with the tone from 40 ns on and one with the same source held at zero. The excess phase of the first against the second, taken from their zero crossings, is fitted with a sinusoid at the tone's offset plus a constant and a slope.

1. A 10 uA tone 20 MHz above the carrier flows into `tp`, over 190 ns (fitted from 60 ns on). The first harmonic c1 of the sensitivity at `tp` predicts a peak phase of c1 I / (2 * 2 pi * 20 MHz), and each sideband lies at 20 log10(phi / 2) below the carrier. The two must agree within 1 dB.
2. A 5 uA tone at 1 MHz flows into `top`, over 2.04 us (fitted from 100 ns on). Its peak phase times 1 MHz over 5 uA is the size of the frequency's response to the current into `top` at 1 MHz, which is set beside the step's df/dI and the sensitivity's mean h0 / (2 pi). This is the run that design review CR-1 asks for.

## Result

`make isf-check` (2026-12-24, 18:09 to 18:15 UTC) gave these figures.

| Quantity | Value |
| --- | --- |
| Carrier | 2.4523 GHz, 888 mV differential peak |
| c1 at `tp` | 4.152e11 rad/C |
| Peak phase of the 20 MHz tone, transistors | 16.985 mrad |
| Peak phase of the 20 MHz tone, ISF | 16.519 mrad |
| `sideband_sim_dbc` | -41.42 dBc |
| `sideband_isf_dbc` | -41.66 dBc |
| `sideband_error_db` | +0.24 dB, within the 1 dB limit |
| Peak phase of the 1 MHz tone into `top` | 208.4 mrad |
| `top_tone_mhz_per_ma`, transistors at 1 MHz | 41.68 MHz/mA |
| `top_step_mhz_per_ma`, the step's df/dI | 45.85 MHz/mA |
| `top_h0_mhz_per_ma`, the sensitivity's mean | 21.41 MHz/mA |

The transistors follow the step, not the impulse sensitivity's mean, at 1 MHz. The bench's path through `top` therefore reads 0.8 dB high at 1 MHz at tt (20 log10(45.85 / 41.68)), and the mean alone would read 5.8 dB low. The first harmonic at `tp` agrees with the transistors within 0.24 dB at 20 MHz.

The CPU time was 9.7 and 9.4 s for the reference and the step, 29.6 and 34.2 s for the impulse chains, 52.8 and 53.0 s for the 20 MHz tone and 256.7 and 257.8 s for the 1 MHz tone. The check ran at tt in high-performance mode only.
