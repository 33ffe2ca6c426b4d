# Control logic flow

The control logic `okalo_ctrl` (`rtl/okalo_ctrl.sv`) is taken from RTL to a routed layout by the kit's stock OpenROAD flow, OpenROAD-flow-scripts in `$FLOW_HOME` on the sky130hd platform. The project keeps only its own configuration in `flow/` and copies nothing of the flow's. `okalo/flow.py` points the flow's `DESIGN_CONFIG` at `flow/config.mk` and its `WORK_HOME` at a run folder, runs it to the final report, and then times the routed design at the slow and the fast corner, each in an OpenROAD session of its own. It prints the figures that the locked rows `logic_routed`, `logic_setup_slow`, `logic_hold_slow`, `logic_setup_fast` and `logic_hold_fast` read.

| File | Contents |
| --- | --- |
| `flow/config.mk` | the flow's design configuration: sources, corners, repair margins, floorplan |
| `flow/okalo_ctrl.sdc` | the constraints, read by the flow and by each corner's timing session |
| `flow/post_cts.tcl` | timing repair after the clock tree, with the constraints read again |
| `flow/corner_timing.tcl` | the routed timing at one corner |
| `okalo/flow.py` | runs the flow and the two timing sessions, reads their reports and prints the figures |

## Running the flow

To run the flow into `build/flow/`:

```
make flow
```

The `flow` bench of `signoff/okalo.toml` runs the same thing in its own run folder (`$SIGNOFF_DIR/flow`), for example with `signoff sim signoff/okalo.toml flow --out /tmp/flow-run`. The bench has no corners of the oscillator, because the flow times its own Liberty corners. The run folder holds the flow's `logs/`, `reports/` and `results/`, the flow's output in `flow.log`, and each corner's report in `timing_slow.rpt` and `timing_fast.rpt`. Every run starts from an empty folder.

The script exits with status 1 and prints no figure when a tool is missing, a step fails, or the route log or a timing report is missing or holds no line it can read. The violation count is read from the last detailed routing pass in `5_2_route.log`, which must have completed. The worst slack of each check type is the least of every path slack and summary line in the corner's report, whose time unit must be 1 ns.

## Synthesis and floorplan

Yosys reads the SystemVerilog through `read_slang` (`SYNTH_HDL_FRONTEND = slang`), and ABC is given the divided clock's period of 10.5 ns. The core is sized for 35% utilisation, which gives a die 148.2 um square. Note that Yosys merges the top bit of the Gray count with the top bit of the binary count, since the two are equal, so the synchroniser's top bit is fed from `div_binary[11]`. This is still a single register, so the crossing is unchanged.

## Corners and repair

The flow repairs both corners at once (`CORNERS = slow fast`) with a setup and hold margin of 0.1 ns each.

| Corner | Liberty in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` |
| --- | --- |
| slow | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95.lib` |

The stock repair after the clock tree is turned off (`SKIP_CTS_REPAIR_TIMING = 1`). `flow/post_cts.tcl` reads the constraints again with the tree marked as built, so that the port budgets count from the clock arrival at the registers, and then repairs and legalises. The flow unsets `SDC_FILE` before this step, so the path is passed as `OKALO_SDC_FILE`.

After routing, `flow/corner_timing.tcl` loads `6_final.odb` with one corner's Liberty only, reads the constraints, and then reads `6_final.spef`, the flow's OpenRCX extraction of the routed design. The constraints come before the parasitics, because a port load set after `read_spef` is not timed until the SPEF is read again. Both corners use this one extraction, since the platform's OpenRCX rules hold a single process corner, so no RC corner is applied on top of the cell corners.

## Constraints

| Constraint | Value |
| --- | --- |
| `clk` | 31.25 ns (32 MHz) |
| `div_clk` | 10.5 ns (95 MHz), asynchronous to `clk`; the fastest oscillator table reaches 90.4 MHz at ff_1v62_cold_low in low-power mode, code 0, `vtune` = 0.2 V |
| Derate on cells and nets | early 0.95, late 1.05, at both corners |
| Input delay on `rst_n`, `enable_req`, `mode_req`, `target` | at most 9.375 ns, at least 0.2 ns, against `clk` |
| Output delay on every output | at most 9.375 ns, at least -0.1 ns, against `clk` |
| Input drive, clocks included | `sky130_fd_sc_hd__buf_2` |
| Output load | 50 fF |
| `div_clk` to `clk` | at most 10.5 ns, clock latency ignored, no hold check |
| `rst_n` to `div_clk` | at most 21.28 ns from the radio's edge, clock latency ignored, no removal check |

The macro's pins and the radio's registers are on `clk`, so every data port is budgeted against `clk`, and the radio's logic takes 30% of the period on each side. The fastest outside path is a register right at the pin, and the outside register's hold time is taken as 0.1 ns. Once the tree is built, the budgets count from the clock pin of the register nearest the mean arrival of `clk` (`-reference_pin`), because the radio's registers sit on the same balanced clock. The outputs drive a few gates inside the oscillator macro, the largest being the fast-settle switches, and 50 fF covers these and the wire.

The divided clock is counted in Gray code and crosses to `clk` through two flip-flops. Its bound of one divided period keeps the bits of one count within one count of each other at the first stage. The reset is released in each domain by a synchroniser of its own. Its bound into the `div_clk` synchroniser counts from the radio's edge, so it holds the 9.375 ns port budget plus one divided period.

## Results

The last run was `signoff sim signoff/okalo.toml flow --out /tmp/trim/flow-87`, started at 00:43 UTC on 2026-12-26 with `div_clk` at 10.5 ns, in a clean checkout of commit 87025df. The flow gave 716 cells after synthesis (7476 um^2, 125 flip-flops), 8011 um^2 after detailed placement (38% of the core) and 8409 um^2 in the final report (40%), with one hold buffer inserted after the tree.

| Figure | Value | Limit | Worst path |
| --- | --- | --- | --- |
| `route_violations` | 0 | at most 0 | |
| `setup_slack_slow_ns` | 4.5382 | at least 0 | `div_binary[0]` to `div_binary[11]`, the divided count's carry |
| `hold_slack_slow_ns` | 0.3572 | at least 0 | `div_reset_pipe[1]` to `div_binary[6]`, removal |
| `setup_slack_fast_ns` | 8.7071 | at least 0 | `div_binary[0]` to `div_binary[11]` |
| `hold_slack_fast_ns` | 0.1687 | at least 0 | `reset_pipe[1]` to `window_start[7]`, removal |

The run took 158 s of wall time and 239 s of CPU time on two threads, beside two runs of the logic bench. Routing took most of it (37 s of global and 64 s of detailed routing).
