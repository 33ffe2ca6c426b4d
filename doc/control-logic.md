# Control logic

The control logic (`rtl/okalo_ctrl.sv`, module `okalo_ctrl`) starts and stops the oscillator and chooses its bank code. It runs from the 32 MHz reference clock and drives `en`, `mode`, `fs` and `b2 b1 b0` of the macro, and a request to the PLL to hold `vtune` at mid-range. It measures the oscillator by counting the prescaler's divide-by-32 output, which is a clock of its own. Every output comes straight from a flip-flop on the reference clock. A Yosys run on commit 87025df (2026-12-26, 00:50 UTC, `read_slang`, `synth`, `dfflibmap` and `abc` with the sky130_fd_sc_hd typical library, no flow) mapped it to 656 cells, 125 of them flip-flops, in 6548 um^2.

## Ports

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| `clk` | input | 1 | 32 MHz reference clock |
| `rst_n` | input | 1 | asynchronous reset, active low, released on each clock through two flip-flops |
| `enable_req` | input | 1 | the radio asks the oscillator to run |
| `mode_req` | input | 1 | 1 asks for high-performance mode, 0 for low-power mode |
| `target` | input | 10 | the channel's target count, the divided edges expected in one 8 us window |
| `div_clk` | input | 1 | the prescaler's divide-by-32 output, asynchronous to `clk` |
| `en` | output | 1 | to the macro's `en` |
| `mode` | output | 1 | to the macro's `mode` |
| `fs` | output | 1 | to the macro's `fs` (fast-settle) |
| `code` | output | 3 | bank code to `b2 b1 b0`, code 7 being the lowest band |
| `vtune_hold` | output | 1 | asks the PLL to hold `vtune` at 0.8 V |
| `ready` | output | 1 | the trim has finished and the PLL may close its loop |

Every output resets to 0 except `code`, which resets to 4. You must drive `enable_req`, `mode_req` and `target` from logic on the reference clock, because they are sampled on its rising edge without a synchroniser. The target for a channel at frequency f is round(f / 32 x 8 us), so one count is 4 MHz and two channels 2 MHz apart can share one target.

## Registers

| Register | Width | Clock | Contents |
| --- | --- | --- | --- |
| `reset_pipe` | 2 | `clk` | reset release on the reference clock |
| `div_reset_pipe` | 2 | `div_clk` | reset release on the divided clock |
| `div_binary`, `div_gray` | 12 each | `div_clk` | free-running count of divided edges and its Gray code |
| `gray_meta`, `gray_sync` | 12 each | `clk` | two-flip-flop synchroniser of the Gray count |
| `state` | 3 | `clk` | `IDLE`, `SETTLE`, `WINDOW`, `CHOOSE` or `DONE` |
| `timer` | 10 | `clk` | cycles left in the current hold, settling time or window |
| `trial_bit` | 2 | `clk` | bank bit under trial |
| `last_window` | 1 | `clk` | the extra window at code 0 is running |
| `trim_target` | 10 | `clk` | target of the running trim |
| `window_start` | 12 | `clk` | synchronised count at the window's opening edge |
| `pass_count`, `fail_count` | 12 each | `clk` | counts of the last code kept and the last code dropped |
| `pass_seen`, `fail_seen` | 1 each | `clk` | the matching count is valid |
| `fine_window` | 1 | `clk` | the fine window at code k + 1 is running or has run |
| `neighbour_reaches` | 1 | `clk` | the fine count put the channel at most 28 MHz above code k + 1 |
| `en`, `mode`, `fs`, `code`, `vtune_hold`, `ready` | 8 | `clk` | the outputs |

## Sequences

Every action below takes place at the first rising edge of `clk` that sees the request. Times are in reference cycles of 31.25 ns.

| Event | Response |
| --- | --- |
| `enable_req` rises | `en` rises, `mode` takes `mode_req`, and a trim starts |
| a trim starts | `fs` and `vtune_hold` are asserted, `ready` falls and `code` goes to 4; `fs` is released after 5 cycles (156.25 ns) and the first window opens after 16 cycles (500 ns) |
| `mode_req` changes while enabled | `mode` follows and a new trim starts, so `fs` is held again |
| `target` changes while enabled | a new trim starts, and a trim that is running is abandoned |
| the trim ends | `vtune_hold` falls and `ready` rises on the same edge |
| `enable_req` falls | every output is at its reset value after the next edge, within one cycle |
| `rst_n` falls | every output is at its reset value without waiting for a clock edge |

A trim takes 801 cycles (25.03 us) from its start to `ready` when the search's counts settle the choice, and 1834 cycles (57.31 us) when the fine window is needed. The extra window at code 0 adds 264 cycles (8.25 us) to either, so the longest trim takes 2098 cycles (65.56 us). Note that the count reaches the sequencer through the Gray register and two synchroniser flip-flops, so a window in fact begins up to three cycles before its opening edge. The first window therefore covers the oscillator from at least 13 cycles (406 ns) after `en`, which leaves about 100 ns for the divider's settling after the oscillator's 300 ns start-up. Each later window opens 8 cycles after its code step, so what it counts begins at least 5 cycles (156 ns) after the step.

## The trim

The counter on `div_clk` runs freely. Its Gray code crosses to `clk` through two flip-flops and is turned back into binary there, and a window's count is the difference between two samples taken exactly 256 cycles (8 us) apart, or 1024 cycles (32 us) in the fine window. No combinational path crosses between the clocks. The 12-bit count holds 4095 edges, so the fine window counts any frequency up to 4.09 GHz, and the fastest table gives 2.81 GHz at mid-range.

The search is binary, with `vtune` held at 0.8 V. It starts at code 4 and tries bits 2, 1 and 0 in turn. A trial code is kept when its count reaches the target less one count, that is, when its frequency is not below the channel's by more than one count. Because code 7 is the lowest band, the search ends at the highest code k whose count reaches the target less one. The last code dropped is then always k + 1, so both counts are already at hand.

The choice between k and k + 1 rests on how far each code's varactor reaches from its 0.8 V frequency, because 0.8 V is not the middle of the varactor's range. The threshold of the varactors' C-V falls with temperature and with faster devices, and moves a little with supply through the n-well on `vdd`. At 85 C the varactor therefore reaches further above its 0.8 V frequency than below it, and at -20 C the other way round. Code k + 1 holds a channel above its own count only as far as its varactor reaches up, and code k holds one below its count only as far as its varactor reaches down. In the logic bench's tables, for every pair of codes that meets the band, code k + 1 reaches at least 33.4 MHz above its count (ss_1v98_cold_high, low-power), and code k reaches down to within 20.3 MHz of the count of k + 1 (ff_1v62_hot_low, low-power). The logic therefore keeps k + 1 when the channel lies at most 28 MHz above its count, and k otherwise. The threshold is a frequency rather than a share of the step, because the reach down binds at fast devices with low MIM capacitance, whose steps are 45 to 57 MHz, and the reach up binds at slow devices with high MIM capacitance, whose steps are 64 to 76 MHz.

One 4 MHz count of error on the count of k + 1 would use up most of the margin on either side, so that count is read again where it matters. With d the target less the count of k + 1 from the search, the logic keeps k + 1 when d is 4 or less and k when d is 10 or more. When d lies from 5 to 9, it sets code k + 1, waits 8 cycles and counts it over 1024 cycles (32 us), in which one count is 1 MHz. It keeps k + 1 when 4 times the target, less the fine count, is at most 28, and returns to k otherwise.

The rule does not hold at fast devices with high passives at 1.62 V and 85 C (ff_1v62_hot_high), a crossing that the tables leave out. There code k reaches down only to 31.7 to 38.6 MHz above the count of k + 1, which is beyond the 33.4 MHz that code k + 1 reaches up at ss_1v98_cold_high, so no threshold on the counts at 0.8 V serves both corners. It stands as an open item in `signoff/pending`.

Two cases differ. When every trial fails, code 0 has not been counted, and one more window at code 0 gives its count before the choice, which then keeps code 0 because the target lies above both counts. When every trial passes, code 7 is kept, because no lower band exists.

## Clocks for the flow

`clk` has a period of 31.25 ns. `div_clk` is asynchronous to it. The block budget allows for 84 MHz (2.68 GHz / 32), but the oscillator tables reach 87.9 MHz at ff_1v62_cold_low in low-power mode (code 0, `vtune` at 0.8 V, during a trim) and 90.4 MHz at `vtune` = 0.2 V, so constrain `div_clk` at 11 ns or less. The 12 Gray bits from `div_gray` to `gray_meta` must arrive within one `div_clk` period of each other, so bound them with a maximum delay rather than declaring a false path. `rst_n` is asynchronous to both clocks and is released through `reset_pipe` and `div_reset_pipe`.

## Testbench

The self-checking bench (`benches/logic/okalo_ctrl_tb.sv`) drives the logic against a behavioural oscillator (`benches/logic/okalo_oscillator.sv`). The oscillator gives no edge on `div_clk` for 300 ns after `en` rises, then runs at f(code, `vtune`, `mode`) / 32 from the table of its corner, interpolated linearly between the simulated points. It follows `code`, `mode` and `vtune_hold` 30 ns after they change. While `vtune_hold` is high it runs at `vtune` = 0.8 V, and after `ready` the bench sets `vtune` to the value that puts it on the channel, as the PLL would. For the band sweep the bench can move each code's frequency at 0.8 V up or down by one count of the running window (4 MHz in the search's windows, 1 MHz in the fine window), so that every window reads one of its own counts above or below what the oscillator gives.

The tables hold the transistors' frequency at `vtune` = 0.2, 0.8 and 1.4 V for every code, from the `tuning` bench on the extracted core. They cover the four corners of the specification and every crossing of 1.62 and 1.98 V with -20 and 85 C for typical, slow and fast devices, 13 corners in both modes, with typical resistors and capacitors for typical devices, high ones for slow devices and low ones for fast devices. `make oscillator-tables` runs the `tuning` bench at these 26 points (`build/tables/`, two runs at a time, four cores each) and writes `benches/logic/oscillator_tables.txt` with `scripts/oscillator_table.py`. The crossing corners that neither the specification nor `signoff/crossings/okalo_crossings.toml` holds are in `signoff/crossings/okalo_tables.toml`. The committed tables come from that target's runs from 2026-12-25 23:57 UTC to 2026-12-26 00:21 UTC on the sources of commit 1c8098e. Note that the `tuning` bench reads each point 35 to 50 ns after its kick. In 600 ns runs of its deck at ss_1v98_cold_high in low-power mode (codes 4 and 5, 2026-12-25, outside any target), the frequency settled 5.6 to 6.9 MHz higher at both 0.2 and 0.8 V by 200 ns, so the counts and the ranges move together and the margins change by about 1 MHz.

The bench runs every table, 13 corners in two modes, through the sequence below and checks every cycle as it goes.

| Check | What is done |
| --- | --- |
| channel in range | each of the 40 channels from 2.402 to 2.480 GHz lies inside the kept code's varactor range, f(code, 1.4 V) to f(code, 0.2 V); a channel that keeps the target is checked against the code it keeps |
| band sweep | every target from 595 to 625 (2.38 to 2.50 GHz) is trimmed four times, with every window's count one high, every window's count one low, and the even and odd codes' counts one apart in both senses; both edges of the target's 4 MHz bin, inside the band, lie inside the kept code's varactor range |
| bracketing code | the kept code is one of the two codes whose mid-range counts bracket the target, within three counts |
| window count | each window's count lies within one count of the oscillator's f / 32 times the window's length at that code, skew included |
| hop | 2.402 to 2.480 GHz and back with `enable_req` high, each change starting a trim |
| restart | a channel change inside a running window or during the `fs` hold starts a new trim, which ends on the new target |
| mode toggle | `mode_req` toggles during the second window, during the `fs` hold and after `ready`; `mode` follows at the next edge and a trim starts |
| `fs` hold | `fs` is high at every rise of `en`, mode change and trim start, and stays high for at least 150 ns after the latest of them |
| first window | the first window after `en`, less three cycles of synchroniser delay, opens at least 300 ns after `en`; no window opens with `fs` high or `vtune_hold` low |
| off-band targets | targets 10 counts beyond code 0 and code 7, and 3 counts beyond codes 1 and 6, keep exactly that code |
| disable | every output is at reset one cycle after `enable_req` falls in the hold, in a window and after `ready`, and on every cycle while it is low |
| unknown outputs | no output is x or z on any cycle after reset |

The reset test (`benches/logic/okalo_ctrl_reset_tb.sv`) asserts `rst_n`, releases it, runs two trims against a fixed 77.5 MHz `div_clk`, disables and enables again, and asserts `rst_n` inside a trim. It samples every output on both clock edges and at every change, and counts the outputs that were ever unknown.

## Running the bench

The command bench `logic` in `signoff/okalo.toml` runs `python3 -m okalo.logic`, which compiles both benches with `iverilog -g2012`, runs them with `vvp` in the run folder, and prints the figures below. You can also run it directly with `python3 -m okalo.logic --out DIR`. It exits with status 1 and prints no figure when Icarus is missing, a compile fails, a simulation stops early, or a summary line is missing, garbled, covers other than 26 tables, or shows no band sweep or no fine window. The bench stops itself after 400 ms of simulated time.

| Figure | Meaning |
| --- | --- |
| `failures` | checks that failed in the bench (row `logic_bench`) |
| `unknown_outputs` | outputs that were x or z in the reset test (row `logic_reset`) |
| `trims_checked` | trims that reached `ready` |
| `channel_checks` | channel and code pairs checked against the varactor range |
| `bin_checks` | targets of the band sweep whose bin edges were checked against the varactor range |
| `range_margin_min_mhz` | least distance from a checked channel or bin edge to the end of the kept code's range (negative outside it) |
| `neighbour_kept` | trims that kept the neighbour of the searched code |
| `fine_windows` | fine windows counted at code k + 1 |
| `trim_max_us` | longest time from a trim's start to `ready` |
| `fs_hold_min_ns` | shortest `fs` hold measured from its latest cause |
| `first_window_min_ns` | earliest opening edge of the first window after `en` |

## Results

`signoff sim signoff/okalo.toml logic --out /tmp/trim/logic-87` was run on 2026-12-26 from 00:43 to 00:48 UTC in a clean checkout of commit 87025df, with the tables of the `make oscillator-tables` runs named above and beside two other runs. Both rows were met.

| Figure | Value |
| --- | --- |
| `failures` | 0 |
| `unknown_outputs` | 0 |
| `trims_checked` | 4108 (158 for each table) |
| `channel_checks` | 1300 (50 for each table) |
| `bin_checks` | 3224 (124 for each table) |
| `range_margin_min_mhz` | 5.04 |
| `neighbour_kept` | 1637 |
| `fine_windows` | 1449 |
| `trim_max_us` | 57.31 |
| `fs_hold_min_ns` | 156.25 |
| `first_window_min_ns` | 500.00, or 406.25 once the synchroniser's delay is taken off |

The planted fault `tests/faults/fs_hold_short.patch` shortens the `fs` hold to four cycles. In a patched checkout of commit 87025df, `signoff sim` at 00:43 UTC gave 4186 failures, with the shortest hold at 125 ns, so `logic_bench` was missed as intended.

The crossing ff_1v62_hot_high is outside the tables. Run directly with `vvp` on tables from `tuning` runs at that corner and at ss_1v62_cold_low, ss_1v62_hot_low and ff_1v98_cold_high (2026-12-26, 00:22 to 00:35 UTC), the bench of commit 87025df gave 38 failures in 1264 trims, every one at ff_1v62_hot_high, with the least range margin at -7.11 MHz. The other three corners gave none.
