# Output buffer

The buffer (`okalo_buffer`) copies the tank voltage to the prescaler. Each side is an NMOS source follower with its drain on vdd and its current sink mirrored from `vbn`. The tank common mode (0.55 to 0.75 V) is too low to drive a follower directly, so each gate is AC-coupled from the tank through a MIM capacitor and biased from `vbb` through a large resistor. `vbb` comes from a replica of one follower finger in the bias block, which sets the output common mode near 0.7 V at every corner.

The coupling capacitor is about three times the follower's input capacitance, so the gates see about three quarters of the tank swing. This divider is intended. A follower pulls its output up through its channel but down only through its sink, so the sink must carry at least 2 pi f C_L V_se, or the follower cuts off on the falling edge and the output slews. A smaller V_se lowers the sink current that is needed, and the divider trades part of the swing margin for it.

## Mode

The sink current follows `mode`. Fifty sink units per side are always on, and ten more are connected to `vbn` through a transmission gate when `mode` is 1 (high-performance). When `mode` is 0 (low-power), their gate node `vbh` is pulled to vss. A transmission gate is used because `vbn` sits too close to vdd - V_T at ss_cold for an NMOS pass device alone.

| Mode | Sink units per side | Sink current per side (tt) | Buffer current (tt) |
| --- | --- | --- | --- |
| 1, high-performance | 60 | 1.2 mA | 2.4 mA |
| 0, low-power | 50 | 1.0 mA | 2.0 mA |

Note that the drains of the switched units stay on the output in both modes. C_L is therefore almost the same in both modes, and the low-power swing is only about a fifth lower than the high-performance swing at the same code. The low-power sinks therefore need about five sixths of the high-performance current.

## Sink sizing

Each mode is sized at ss_cold, code 0, vtune = 0.2 V, which gives the highest product of frequency and output swing. At that point the output reaches 0.36 V single-ended at 2.92 GHz in high-performance mode and 0.29 V at 3.01 GHz in low-power mode. The load on each output at ss_cold is:

| Part of C_L | Value at ss_cold | Source |
| --- | --- | --- |
| Wire to the prescaler | 20 fF | floorplan estimate, `cw_outp` and `cw_outn` |
| Latch clock input behind its 0.2 pF coupling capacitor | 17 fF | AC simulation of `prescaler_div2` at 0.65 V |
| Sink drains, 60 units (10 of them off in low-power mode) | 63 fF (64 fF) | AC simulation, 1.05 fF a unit when on, 1.17 fF when off |
| Follower p-well to deep n-well | 27 fF | kit diode `sky130_fd_pr__model__parasitic__diode_pw2dn`, 48 um2 and 32 um estimated |
| Total | 126 fF (127 fF) | |

The follower's drain junction against its own p-well is in the transistor model and is not counted here. The sink current against 2 pi f C_L V_se is then 1.2 mA against 0.83 mA in high-performance mode and 1.0 mA against 0.69 mA in low-power mode, a margin of about 1.45 in both. The margin is needed because the output carries about 10% of second harmonic from the tank's common mode, which steepens the falling edge. With this margin the follower current at its lowest point over the cycle is 69 uA (high-performance, ss_cold, code 0), so the follower does not cut off.

The sinks use the same 2/1 unit as the `vbn` diode. Each unit adds about half of its own current in drain capacitance demand, so the current that the rule needs grows faster than linearly with the swing.

## Current budget

The plan allows 3.6 mA in high-performance mode (buffer 1.1 mA) and 2.4 mA in low-power mode (buffer 0.7 mA) at tt. Neither holds. With C_L counted as above, the rule asks for 0.83 mA a side in high-performance mode and 0.69 mA a side in low-power mode before any margin, which is already 1.66 mA and 1.38 mA for the buffer. A deeper divider would lower both, but the low-power swing row (250 mV at ss_hot, code 7, vtune 1.4 V) stands at 287 mV, which leaves room for only about 10% more attenuation. The results table lists the supply currents.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd | supply | Macro supply, 1.62 to 1.98 V |
| vss | supply | Ground |
| tp, tn | input | Tank nodes |
| vbb | input | Follower gate bias from the replica |
| vbn | input | Gate of the 20 uA NMOS reference diode, pulled to vss when the macro is disabled |
| mode | input | 1 for high-performance mode, 0 for low-power mode, CMOS levels at vdd |
| outp, outn | output | Buffered differential carrier to the prescaler |

## Devices

| Device | Size | Reason |
| --- | --- | --- |
| Coupling capacitors (xccp, xccn) | cap_mim_m3_1, 5.2 x 5.2 um (57 fF at tt) | About three times the follower input, for a gain near 0.75 from the tank |
| Gate bias resistors (xrbp, xrbn) | res_high_po, w = 0.35, l = 150 (150 kOhm at tt) | Time constant of 11 to 14 ns with the gate node, tank loading about 0.1% |
| Followers (xmfp, xmfn) | nfet_01v8_lvt, W = 48, L = 0.15, nf = 24 | 42 to 50 uA a finger, close to the replica's 40 uA, body tied to source |
| Deep n-well junctions (xdwp, xdwn) | pw2dn diode, 48 um2, 32 um | Estimate of each follower's isolated p-well until the layout is drawn |
| Sinks, always on (xmsp, xmsn) | nfet_01v8, W = 100, L = 1, nf = 50 | 50 units of the vbn diode, 1.0 mA a side |
| Sinks, high-performance (xmshp, xmshn) | nfet_01v8, W = 20, L = 1, nf = 10 | 10 more units, 1.2 mA a side in all |
| Mode inverter (ximo_n, ximo_p) | 0.42/0.15 and 1/0.15 | Local `mode_b` for the transmission gate |
| Transmission gate (xtg_n, xtg_p) | 1/0.15 and 2/0.15 | Connects `vbh` to `vbn` in high-performance mode |
| Pull-down (xoff_h) | 1/0.15 | Holds `vbh` at vss in low-power mode |

The follower body is tied to its source, so each follower must be placed in its own deep n-well, with the n-well tied to vdd. With the body on vss the gain falls to about 0.75, and V_GS rises so far that vbb needs more than vdd - 0.2 V at 1.62 V, which its PMOS feed cannot supply. The p-well to deep n-well junction then loads outp and outn, and the netlist carries it as the kit's diode with an estimated area and perimeter. Replace the estimate with the drawn figures once the layout exists.

The output common mode must keep the sinks saturated. At ss_cold the sink's V_DS,sat is 0.21 V, and the output's lowest point must stay above it in both modes (see the results).

## Bias replica

The replica in the bias block is one finger of the follower (nfet_01v8_lvt, W = 2, L = 0.15, body on source) in series with a res_high_po resistor (w = 0.69, l = 42, about 20 kOhm) to vss. Two PMOS mirror units feed it 40 uA from `iref`, close to the follower's current per finger in either mode. Its gate and drain form `vbb`, and its source sits at about 40 uA times 20 kOhm. Because the follower gates carry no DC current, the buffer output common mode equals that source voltage plus the V_GS difference between follower and replica. The follower runs at 50 uA a finger in high-performance mode and 42 uA in low-power mode, so the common mode is a little lower in high-performance mode.

At 1.62 V the PMOS feed is near the edge of saturation, because vbb settles at 1.49 V at ss_cold. The first cut fed the replica 20 uA into 38 kOhm, and its common mode fell to 0.595 V at ss_cold in low-power mode. With 40 uA into 20 kOhm it stays inside the 0.6 to 0.8 V window of the latch's clock pair. The doubled feed also charges `vbb` and the follower gates faster after enable.

## Prescaler load

The testbenches load the buffer with `prescaler_div2`, a CML divide-by-two built from two D-latches in a loop. Each latch is an lvt clock pair on a mirrored tail of about 0.3 mA, with a tracking pair, a cross-coupled hold pair and 2 kOhm res_high_po loads. It runs from its own supply `vddp`, so its current is not counted as the macro's.

An lvt transistor needs 0.69 to 0.77 V of V_GS at 10 uA/um at the slow corners. A clock pair on a tail source therefore starves with its gates at 0.6 to 0.8 V. To avoid this, the prescaler AC-couples its clocks (0.2 pF) and rebiases them about 0.3 V above the tail gate. Its input then does not depend on the buffer output common mode.

## Results

Every figure below comes from the schematic netlists of this branch on 2026-12-24. The `signoff sim` commands were run from the worktree's root. The output figures (single-ended fundamental, lowest point, peak differential) were read from the bench's `main_out.txt` over 15 to 45 ns. The follower and sink currents come from a scratch copy of the whole-oscillator deck with 0 V sources in series with the follower and sink of `outp`, run for 30 ns and read over 20 to 30 ns.

### Supply current and swing

| Figure | Value | Run |
| --- | --- | --- |
| idd, tt, high-performance | 4.81 mA | `signoff sim signoff/okalo.toml current --corner tt --at mode=0,1` |
| idd, tt, low-power | 3.57 mA | same run |
| Swing, ss_hot, low-power, code 7, vtune 1.4 V | 286.8 mV peak differential | `signoff sim signoff/okalo.toml swing --corner ss_hot --at mode=0 --at code=7 --at vt=1.4` |

Note that `--at code=7 --at vt=1.4` overrides the swing deck's own `code=4 vt=0.2`. The run's frequency (2.19 GHz) confirms code 7.

### Main bench at code 4, vtune 0.8 V

Run: `signoff sim signoff/okalo.toml main --corner tt,ss_hot,ss_cold,ff_cold --at mode=0,1 -j 2`. V_DS,sat is the BSIM value of a 50-unit sink at 0.68 V from a separate operating-point run at each corner.

| Corner | Mode | f (GHz) | div_error_pct | latch_cm_v (V) | Lowest output (V) | Sink V_DS,sat (V) | Output (V peak diff) | gneg_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 2.470 | 0.0001 | 0.732 | 0.384 | 0.240 | 0.606 | 4.20 |
| tt | 0 | 2.500 | 0.0018 | 0.743 | 0.475 | 0.240 | 0.449 | 2.72 |
| ss_hot | 1 | 2.391 | 0.0018 | 0.690 | 0.360 | 0.284 | 0.549 | 3.18 |
| ss_hot | 0 | 2.407 | 0.0004 | 0.709 | 0.499 | 0.284 | 0.355 | 2.06 |
| ss_cold | 1 | 2.430 | 0.0009 | 0.667 | 0.285 | 0.212 | 0.656 | 4.32 |
| ss_cold | 0 | 2.460 | 0.0064 | 0.679 | 0.397 | 0.212 | 0.469 | 2.81 |
| ff_cold | 1 | 2.546 | 0.0006 | 0.687 | 0.361 | 0.203 | 0.608 | 5.06 |
| ff_cold | 0 | 2.604 | 0.0010 | 0.696 | 0.420 | 0.203 | 0.486 | 3.30 |

The lowest output common mode is 0.667 V (ss_cold, high-performance mode), and the lowest output point stays at least 73 mV above the sink's V_DS,sat at every corner.

### Falling edge at the highest frequency

Runs: `signoff sim signoff/okalo.toml main --corner ss_cold --at mode=1 --at code=0 --at vt=0.2` and the same with `--at mode=0`, plus the scratch deck with normal and with doubled sinks (high-performance, ss_cold, code 0, vtune 0.2 V).

| Run | f (GHz) | V_se fundamental (V) | 2nd / 3rd harmonic | Lowest output (V) | latch_cm_v (V) | Follower current, lowest / mean |
| --- | --- | --- | --- | --- | --- | --- |
| main, mode 1 | 2.924 | 0.360 | 10.2% / 3.5% | 0.279 | 0.676 | |
| main, mode 0 | 3.011 | 0.285 | 10.9% / 1.3% | 0.341 | 0.682 | |
| scratch, mode 1 | 2.924 | 0.359 | 10.4% / 3.5% | 0.292 | 0.671 | 69 uA / 1.13 mA |
| scratch, mode 1, sinks doubled | 2.924 | 0.355 | 7.6% / 5.0% | 0.239 | 0.599 | 486 uA / 2.24 mA |

The follower current never reaches zero, and doubling the sinks changes the fundamental by about 1%, so the falling edge does not slew. Both main runs also divide correctly (div_error_pct 0.0013 and 0.0027).

### Bias settling after enable

Run: a scratch copy of the whole-oscillator deck at ss_cold, low-power mode, code 7, vtune 1.4 V, with `en` rising at 10 ns and `fs` held until 160 ns, run for 230 ns with a 10 ps step. The gate bias is the mean of the two follower gates over 2 ns.

| Time | Tank common mode (V) | vbb (V) | Gate bias minus vbb (mV) |
| --- | --- | --- | --- |
| 80 ns | 0.12 | 1.484 | -23 |
| 100 ns | 0.46 | 1.488 | +9 |
| 150 ns | 0.52 | 1.487 | +13 |
| 200 ns | 0.50 | 1.486 | +0.1 |

vbb is within 2 mV of its final value 70 ns after enable. The tank common mode steps to 0.5 V late in this run (80 to 100 ns) and then rings by about 20 mV with a 20 ns period until the core settles. The gate bias follows that ringing through the coupling capacitor, which accounts for the 13 mV left at 150 ns, and not its own 11 to 14 ns time constant.

Over 205 to 230 ns of the same run, the tank swings 0.577 V and the output 0.419 V peak differential, a gain of 0.73 into the latch load. This is close to the plan's minimum of 0.7, and a deeper divider would break it.
