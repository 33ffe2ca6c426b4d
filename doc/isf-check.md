# Impulse sensitivity check against injected tones

`make isf-check` checks the `phase_noise` bench's sensitivities against the transistors with two injected tones. It runs outside CI, in high-performance mode on the extracted core (code 4, `vtune` = 0.8 V), at tt and then at ss_hot, each corner in its own folder under `build/isf-check`. Set `ISF_CORNERS` to run other corners.

The check runs the bench's reference transient, its 0.1 mA step at `top` and its impulse chains, and fits the sensitivity at `tp` and at `top`. Each tone then runs in a pair of transients from the same start, one with the tone from 40 ns on and one with the same source held at zero. The excess phase of the first against the second, taken from their zero crossings, is fitted with a sinusoid at the tone's offset plus a constant and a slope.

1. A 10 uA tone 20 MHz above the carrier flows into `tp`, over 190 ns (fitted from 60 ns on). The first harmonic c1 of the sensitivity at `tp` predicts a peak phase of c1 I / (2 * 2 pi * 20 MHz), and each sideband lies at 20 log10(phi / 2) below the carrier. The two must agree within 1 dB.
2. A 5 uA tone at 1 MHz flows into `top`, over 2.04 us (fitted from 100 ns on). The transistors' sideband, 20 log10(beta / 2) from the fitted peak phase beta, is set beside the one that the step's df/dI predicts, 20 log10(K I / (2 f_m)), which is how the `phase_noise` bench carries the current into `top`. The two must agree within 1 dB. This is the run that design review CR-1 asks for.

A miss is printed as a figure and the check goes on; only a failed simulation or an unreadable record stops it.

## Result

`make isf-check` on commit 83084f8 (2026-12-25, 01:39 to 02:10 UTC, on a machine shared with a sign-off run) gave these figures.

| Quantity | tt | ss_hot |
| --- | ---: | ---: |
| Carrier | 2.4484 GHz, 851 mV differential peak | 2.3675 GHz, 750 mV differential peak |
| c1 at `tp` | 4.304e11 rad/C | 4.623e11 rad/C |
| Peak phase of the 20 MHz tone, transistors | 16.173 mrad | 14.805 mrad |
| Peak phase of the 20 MHz tone, ISF | 17.124 mrad | 18.394 mrad |
| `sideband_error_db` (20 MHz into `tp`) | -0.50 dB, within 1 dB | -1.89 dB, outside 1 dB |
| Peak phase of the 1 MHz tone into `top` | 194.70 mrad | 102.11 mrad |
| `top_tone_mhz_per_ma`, transistors at 1 MHz | 38.94 MHz/mA | 20.42 MHz/mA |
| `top_step_mhz_per_ma`, the step's df/dI | 39.33 MHz/mA | 17.47 MHz/mA |
| `top_h0_mhz_per_ma`, the sensitivity's mean | 17.30 MHz/mA | 7.22 MHz/mA |
| `top_sideband_sim_dbc` | -20.23 dBc | -25.84 dBc |
| `top_sideband_step_dbc` | -20.15 dBc | -27.19 dBc |
| `top_sideband_error_db` | -0.09 dB, within 1 dB | +1.35 dB, outside 1 dB |

At tt the transistors follow the step at 1 MHz within 0.1 dB, and the impulse sensitivity's mean reads 7.1 dB low, so the bench carries `top` through the step. At ss_hot the transistors move 1.35 dB more than the step predicts, so the bench's share through `top` reads low there by that much. That share is -128.3 dBc/Hz at ss_hot, 13.5 dB under the total of -114.8 dBc/Hz, so the row's figure moves by under 0.1 dB. Its cause is not shown. A likely one is that the AC-coupled bias nodes (the PMOS gates with about 30 ns, the varactor taps with microseconds) settle fully to a DC step but not to a 1 MHz tone, and their share of the conversion is larger in the voltage-limited swing at 85 C and 1.62 V.

The first harmonic at `tp` predicts the 20 MHz sideband 1.89 dB too high at ss_hot, so the white part of the estimate is pessimistic there, and within 0.5 dB at tt.

The ngspice CPU time at tt was 98 and 95 s for the reference and the step, 257 and 46 s for the impulse chains, 75 and 78 s for the 20 MHz tone and 1022 and 1044 s for the 1 MHz tone; at ss_hot it was 14, 14, 50, 64, 90, 91, 486 and 492 s. The tt figures were inflated by the shared machine. The check ran in high-performance mode only, at the two corners named.
