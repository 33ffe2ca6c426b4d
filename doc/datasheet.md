# OKALO 2.4 GHz LC VCO

OKALO is the voltage-controlled oscillator of a Bluetooth Low Energy synthesizer, delivered as a hard macro on SKY130 for a supply of 1.62 to 1.98 V and a junction temperature of -20 to 85 C. It oscillates in an external 3 nH differential inductor with a complementary cross-coupled core, so one tail current flows through both an NMOS and a PMOS pair. A 3-bit bank of switched MIM capacitors sets the band and a pair of inversion-mode PMOS varactors tunes within it. A source-follower buffer drives the first divide-by-two latch of your prescaler. The `mode` pin trades phase noise for current, and the `fs` pin shortens every settling time after enable and after a mode change.

The control logic in `rtl/okalo_ctrl.sv` sequences `en`, `mode` and `fs` from the 32 MHz reference and trims the bank code to the channel before your PLL closes its loop. It is described in the control logic guide; this page covers what you need to integrate the macro and the logic.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 20 uA reference current, drawn out of the pin by your bias generator |
| `en` | input | 1 runs the oscillator, 0 turns every branch off |
| `mode` | input | 1 selects high-performance mode, 0 low-power mode |
| `fs` | input | 1 shorts the tail filter resistor and the varactor gate taps (fast-settle) |
| `b2 b1 b0` | input | bank code; code 0 is the highest band and code 7 the lowest |
| `vtune` | input | tuning voltage, 0.2 to 1.4 V, from a source of at most 500 Ohm; the frequency falls as `vtune` rises |
| `outp`, `outn` | output | buffered differential output for an AC-coupled CML latch |
| `tp`, `tn` | inductor ports | top-metal pins at the core's edge for the 3 nH inductor (Q of 9 at 2.45 GHz) |

Every digital input is a CMOS level at `vdd`. Connect the control logic's outputs to them directly.

## Operation

In high-performance mode the core draws about 2 mA and in low-power mode about 1.3 mA. The buffer's sink current follows the mode too. Both modes cover the whole band, but at a fixed code the frequency moves between modes by more than the overlap of two codes, so the bank is trimmed again after every mode change.

### Enable

When your radio raises `enable_req`, the control logic raises `en` and holds `fs` for five reference cycles (156 ns). While `fs` is held, the tail gate settles through the fast-settle switch, and every AC-coupled bias node follows the tank's common mode as the amplitude grows. The first count window of the trim opens 500 ns after `en`. The oscillator reaches 90% of its amplitude within 300 ns of `en` at every corner, so the first count reads a running oscillator.

### Trim

A trim holds `vtune_hold` high, which asks your PLL to hold `vtune` at 0.8 V, and runs a binary search of the bank code. Each step counts the prescaler's divide-by-32 output over 256 reference cycles (8 us), so one count is 4 MHz of oscillator frequency. After the search, the code whose count is nearer the target is kept, which leaves the channel inside that code's varactor range. `ready` then rises and `vtune_hold` falls, and your PLL can close its loop. A trim takes 25.0 us, or 33.3 us when the channel lies above the top of code 1. The target for a channel at frequency f is round(f / 32 x 8 us).

### Mode change and channel change

A change of `mode_req` while enabled switches `mode`, holds `fs` for 156 ns again and starts a new trim. A change of `target` while enabled starts a new trim, and a trim that is running starts again. When `enable_req` falls, every output of the logic returns to its reset value within one reference cycle.

## Electrical characteristics

FIGURES_PENDING

## Plots

The plots are drawn by `make plots` from the records of one sign-off run, which `doc/plots/README.md` names with the records behind each plot.

![Tuning curves](plots/tuning.png)

![Start-up](plots/startup.png)

![Mode toggle](plots/mode_toggle.png)

![Phase noise](plots/phase_noise.png)

![Core layout](okalo_core_layout.png)
