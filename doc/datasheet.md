# OKALO 2.4 GHz LC VCO

OKALO is the voltage-controlled oscillator of a Bluetooth Low Energy synthesizer, delivered as a hard macro on SKY130 for a supply of 1.62 to 1.98 V and a junction temperature of -20 to 85 C. It oscillates in an external 3 nH differential inductor with a complementary cross-coupled core, so one tail current flows through both an NMOS and a PMOS pair. A 3-bit bank of switched MIM capacitors sets the band and a pair of inversion-mode PMOS varactors tunes within it. A source-follower buffer drives the first divide-by-two latch of your prescaler. The `mode` pin trades phase noise for current, and the `fs` pin shortens every settling time after enable and after a mode change.

The control logic in `rtl/okalo_ctrl.sv` sequences `en`, `mode` and `fs` from the 32 MHz reference and trims the bank code to the channel before your PLL closes its loop. It is described in the control logic guide; this page covers what you need to integrate the macro and the logic.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 20 uA reference current, drawn out of the pin by your bias generator from a source of 10 MOhm or more, with at most 0.2 pF on the pin. The pin rests near `vdd` while `en` is low (1.575 V at ss_hot), so at enable the source must first pull it down by the reference diode's V_SG before the mirrors conduct. The start-up and fast-settle figures hold for this source. |
| `en` | input | 1 runs the oscillator. 0 turns every branch off, but the tail's gate rises to `vdd` through the 8 MOhm filter, so after `en` falls with `fs` low the tail current takes 25 to 52 us to fall below 1% of its value (52 us at ss_hot), and the oscillator runs on for the first 10 to 20 us |
| `mode` | input | 1 selects high-performance mode, 0 low-power mode |
| `fs` | input | 1 shorts the tail filter resistor and the varactor gate taps (fast-settle) |
| `b2 b1 b0` | input | bank code; code 0 is the highest band and code 7 the lowest |
| `vtune` | input | tuning voltage, 0.2 to 1.4 V, from a source of at most 500 Ohm; the frequency falls as `vtune` rises |
| `outp`, `outn` | output | buffered differential output for an AC-coupled CML latch |
| `tp`, `tn` | inductor ports | top-metal pins at the core's edge for the 3 nH inductor (Q of 9 at 2.45 GHz) |

Every digital input is a CMOS level at `vdd`. Connect the control logic's outputs to them directly.

The figures in the `iref` and `en` rows come from ngspice runs made outside the sign-off on 2026-12-25, on commit 31a19c1, with the drawn core's extraction beside the schematic bias, buffer and inductor and the benches' own fixture (the source above at `iref`, 500 Ohm at `vtune`, the prescaler load), at code 4 and `vtune` = 0.8 V. The pin's resting voltage is the mean over 40 to 50 ns of a run with `en` and `fs` low from the start, at ss_hot in high-performance mode (16:15 UTC). For the decay, the oscillator starts enabled, `fs` is held for its first 25 ns, and `en` falls at 200 ns with `fs` low. The core's supply current, which is its tail current once the bank drivers have settled, is averaged over 10 ns every 0.5 us, and the time at which it falls below 1% of its mean over the 50 ns before `en` falls is read between two such windows. The oscillator is taken to have stopped in the first window in which `tp` moves by less than 1 mV.

| Corner | Mode | Tail current before `en` falls | 1 us after | Below 1% after | Oscillation stopped after |
| --- | --- | --- | --- | --- | --- |
| tt | high-performance / low-power | 2.000 / 1.436 mA | 1.893 / 1.352 mA | 37.4 / 35.6 us | 17.0 / 13.0 us |
| ss_hot | high-performance / low-power | 1.934 / 1.396 mA | 1.873 / 1.345 mA | 52.1 / 49.9 us | 20.0 / 14.5 us |
| ss_cold | high-performance / low-power | 1.854 / 1.336 mA | 1.768 / 1.261 mA | 34.2 / 32.6 us | 16.5 / 12.5 us |
| ff_cold | high-performance / low-power | 2.061 / 1.478 mA | 1.896 / 1.343 mA | 26.5 / 25.2 us | 13.5 / 10.5 us |

The runs at tt, ss_cold and ff_cold (16:14 to 18:01 UTC) took time steps of at most 10 ps over 45 us. The two at ss_hot (18:03 to 18:41 UTC) took steps of at most 50 ps over 100 us, since below 1% is not reached there within 45 us. A 45 us run at ss_hot in high-performance mode with 10 ps steps gives a tail current within 0.32% of the longer one's in every window that both read. The deck of these runs is not a bench of the project and is not in the repository. After the tail has gone, the macro draws the 20 uA of the reference from `vdd` through the pin's pull-up.

## Operation

In high-performance mode the core draws about 2 mA and in low-power mode about 1.5 mA. The buffer's sink current follows the mode too. Both modes cover the whole band, but at a fixed code the frequency moves between modes by up to 61 MHz (ff_cold, code 0), which can take the channel out of the range of the code that the last trim chose, so the bank is trimmed again after every mode change.

### Enable

When your radio raises `enable_req`, the control logic raises `en` and holds `fs` for five reference cycles (156 ns). While `fs` is held, the tail gate settles through the fast-settle switch, and every AC-coupled bias node follows the tank's common mode as the amplitude grows. The first count window of the trim opens 500 ns after `en`. The oscillator reaches 90% of its amplitude 117 ns after `en` at worst in low-power mode at the slow corners (start-up rows, four mismatch samples), well before the first count.

### Trim

A trim holds `vtune_hold` high, which asks your PLL to hold `vtune` at 0.8 V, and runs a binary search of the bank code. Each step counts the prescaler's divide-by-32 output over 256 reference cycles (8 us), so one count is 4 MHz of oscillator frequency. The search ends at the highest code whose count reaches the target less one count, and the code below it has the last count under the target. The varactor does not reach equally far on both sides of 0.8 V, and which side reaches further depends mainly on temperature and process. The logic therefore keeps the lower of the two codes while the channel lies at most 28 MHz above that code's count, and the upper code otherwise. Where the search's count leaves the channel within 8 MHz of that threshold, the lower code is counted again over 1024 reference cycles (32 us), in which one count is 1 MHz. This leaves every channel from 2.38 to 2.50 GHz inside the kept code's range from `vtune` = 1.4 V to 0.2 V with at least 5.04 MHz to spare in the logic's bench, at 13 corners with every window read one of its own counts off (the control logic guide gives the rule and the bench). At fast devices with high passives, 1.62 V and 85 C, the rule leaves channels up to 7.1 MHz outside the kept code's range, and that crossing is an open item. `ready` then rises and `vtune_hold` falls, and your PLL can close its loop. A trim takes 25.0 us, or 57.3 us with the fine count, and the extra window when the search ends at code 0 adds 8.25 us to either. The target for a channel at frequency f is round(f / 32 x 8 us).

### Mode change and channel change

A change of `mode_req` while enabled switches `mode`, holds `fs` for 156 ns again and starts a new trim. A change of `target` while enabled starts a new trim, and a trim that is running starts again. When `enable_req` falls, every output of the logic returns to its reset value within one reference cycle.

## Electrical characteristics

Every figure below comes from `signoff run` on a working tree at commit 83084f8, not from a clean-clone CI run. `signoff run signoff/okalo.toml` started on 2026-12-25 at 01:39 UTC (30 min 32 s on 8 cores shared with other runs, verdict SIGNOFF OPEN with only `supply_current_lp` unmet), and it also ran the mode-change bench, which now has its own configuration, `signoff/okalo_toggle.toml`. The core area comes from `signoff run signoff/okalo_core.toml` (01:37 UTC, SIGNOFF PASS). Unless a row says otherwise, it was simulated on transistors with the drawn core's extraction (capacitance only) beside the schematic bias, buffer and inductor, at the four corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C), and the worst value is given. The buffer drives a transistor-level CML divide-by-two latch in every bench.

| Parameter | Conditions | Value | Limit | Source |
| --- | --- | --- | --- | --- |
| Frequency at code 4, `vtune` = 0.8 V | tt, high-performance | 2.449 GHz | 2.4 to 2.4835 GHz | transistors |
| Lowest frequency of the trimmed codes | every corner and mode | 2.325 GHz (ff_cold, low-power) | at most 2.38 GHz | transistors |
| Highest frequency of the trimmed codes | every corner and mode | 2.597 GHz (ss_hot, high-performance) | at least 2.5 GHz | transistors |
| Least overlap of adjacent codes | every corner and mode | 70.1 MHz (ss_cold, high-performance) | at least 15 MHz | transistors |
| K_VCO at code 4, `vtune` = 0.8 V | every corner, high-performance | -200.0 (ss_hot) to -215.9 MHz/V (tt) | | transistors, 50 mV step (`tuning` bench) |
| K_VCO at code 4, `vtune` = 0.8 V | every corner, high-performance / low-power | -201.2 to -215.6 / -217.8 to -245.8 MHz/V | | transistors, 50 mV step (`phase_noise` bench) |
| K_VCO over every code at `vtune` = 0.2, 0.8 and 1.4 V | every corner, high-performance | -4.3 (code 7, 0.2 V) to -282.3 MHz/V (code 0, 0.8 V), both at ss_cold | | transistors, 50 mV step (`tuning` bench) |
| Phase noise at 1 MHz, high-performance | tt / ss_hot / ss_cold / ff_cold | -115.32 / -114.82 / -116.34 / -114.18 dBc/Hz | at most -114 dBc/Hz | model estimate |
| Phase noise at 1 MHz, low-power | tt / ss_hot / ss_cold / ff_cold | -115.05 / -113.28 / -116.27 / -115.47 dBc/Hz | at most -108 dBc/Hz | model estimate |
| Phase noise at 100 kHz, high-performance | tt / ss_hot / ss_cold / ff_cold | -88.65 / -90.33 / -89.66 / -85.51 dBc/Hz | | model estimate |
| Phase noise at 100 kHz, low-power | tt / ss_hot / ss_cold / ff_cold | -88.99 / -89.62 / -90.94 / -87.47 dBc/Hz | | model estimate |
| Gain of the tail filter at 100 kHz | tt / ss_hot / ss_cold / ff_cold, high-performance | 16.28 / 10.11 / 17.79 / 18.56 dB | at least 4 dB (stretch) | model estimate |
| Model frequency against transistors | every code, both `vtune` ends, every corner and mode | 0.31% (ff_cold, high-performance) | at most 1% | model against transistors |
| Start-up to 90% of the amplitude | ss_hot and ss_cold, low-power, code 7, 4 mismatch samples | 117.4 ns | at most 300 ns | transistors |
| Frequency 300 ns after `en` against the settled frequency | as above | 1.74 MHz | within 2 MHz | transistors |
| Tail current at the release of `fs` | as above | -0.69% | within 2% | transistors |
| Differential output swing at code 7, `vtune` = 1.4 V | ss_hot, low-power | 334.3 mV peak | at least 250 mV | transistors |
| Supply pushing near 2.44 GHz | tt, both modes | 17.2 MHz/V (low-power) | at most 30 MHz/V | transistors |
| Supply current, high-performance | tt | 4.84 mA | at most 5.2 mA | transistors |
| Supply current, low-power | tt | 3.90 mA | at most 2.4 mA (design budget), missed | transistors |
| Amplitude after a mode change, within 5% | tt, under the control logic | 18.2 ns to low-power, 49.0 ns to high-performance | at most 300 ns | transistors with the logic in Icarus Verilog |
| Tank amplitude, differential peak | tt, code 4, `vtune` = 0.8 V | 840 mV high-performance, 710 mV low-power | | transistors with the logic |
| Core area | drawn | 0.1202 mm2 | at most 0.15 mm2 | layout |

The phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench combines device densities from `.noise` at 16 frozen phases of the cycle with sensitivities from impulse and step transients. The model's description gives the method, the share of each group of devices and what is left out. Both rows are met at every corner. The high-performance row holds 0.18 dB of margin at ff_cold, where the tail's noise moves the frequency most through the amplitude. Your PLL's loop must take K_VCO over the whole range above, because near either end of `vtune` it falls to a small part of its value at 0.8 V.

The low-power supply current is over the design's own budget. The buffer's sinks take 2.0 mA in low-power mode, and the low-power tail of 1.54 mA is what the start-up gain needs at ss_hot with the tank wiring counted.

The control logic's figures come from `signoff sim` runs of its bench and flow (both started on 2026-12-26 at 00:43 UTC) in a clean checkout of commit 87025df, made after the trim's choice was changed, and not from the sign-off run above.

| Parameter | Value | Limit | Source |
| --- | --- | --- | --- |
| Failed checks in the logic's bench | 0 of 4108 trims, 1300 channel checks and 3224 band targets at 26 corner tables | 0 | RTL simulation in Icarus Verilog |
| Least distance from a channel to the end of the kept code's range | 5.04 MHz | | RTL simulation against the transistors' tables |
| Unknown outputs after reset | 0 | 0 | RTL simulation in Icarus Verilog |
| Shortest `fs` hold | 156.25 ns | at least 150 ns | RTL simulation |
| First count window after `en` | 500 ns | at least 300 ns plus the divider's settling | RTL simulation |
| Longest trim | 57.31 us | | RTL simulation |
| Routing violations | 0 | 0 | OpenROAD flow on sky130hd |
| Setup and hold slack, slow corner (ss_100C_1v60, 5% derate) | 4.538 ns and 0.357 ns | at least 0 | OpenROAD flow |
| Setup and hold slack, fast corner (ff_n40C_1v95, 5% derate) | 8.707 ns and 0.169 ns | at least 0 | OpenROAD flow |

The flow constrains the prescaler's divide-by-32 output at 10.5 ns, because the oscillator reaches 2.892 GHz (90.4 MHz divided) at code 0 and `vtune` = 0.2 V at fast devices, 1.62 V and -20 C in low-power mode (the logic bench's tables).

## Plots

The plots are drawn by `make plots` from the records of one sign-off run, which `doc/plots/README.md` names with the records behind each plot.

![Tuning curves](plots/tuning.png)

![Start-up](plots/startup.png)

![Mode toggle](plots/mode_toggle.png)

![Phase noise](plots/phase_noise.png)

![Core layout](okalo_core_layout.png)
