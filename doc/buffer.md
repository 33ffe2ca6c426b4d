# Output buffer

The buffer (`okalo_buffer`) copies the tank voltage to the prescaler. Each side is an NMOS source follower with its drain on vdd and its current sink mirrored from `vbn`. The tank common mode (0.55 to 0.75 V) is too low to drive a follower directly, so each gate is AC-coupled from the tank through a MIM capacitor and biased from `vbb` through a large resistor. `vbb` comes from a replica of one follower finger in the bias block, which sets the output common mode near 0.7 V at every corner.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd | supply | Macro supply, 1.62 to 1.98 V |
| vss | supply | Ground |
| tp, tn | input | Tank nodes |
| vbb | input | Follower gate bias from the replica |
| vbn | input | Gate of the 20 uA NMOS reference diode, pulled to vss when the macro is disabled |
| outp, outn | output | Buffered differential carrier to the prescaler |

## Devices

| Device | Size | Reason |
| --- | --- | --- |
| Coupling capacitors (xccp, xccn) | cap_mim_m3_1, 14 x 14 um (0.39 pF) | Fifteen times the follower input, so 93% of the tank swing reaches the gate |
| Gate bias resistors (xrbp, xrbn) | res_high_po, w = 0.35, l = 100 (94 kOhm) | Negligible loss across the tank |
| Followers (xmfp, xmfn) | nfet_01v8_lvt, W = 88, L = 0.15, nf = 44 | 44 copies of the replica finger, body tied to source |
| Sinks (xmsp, xmsn) | nfet_01v8, W = 88, L = 1, nf = 44 | 44 units of the vbn diode, 0.88 mA a side |

The follower body is tied to its source, so each follower must be placed in its own deep n-well, with the n-well tied to vdd. With the body on vss the gain falls to about 0.75, and V_GS rises so far that vbb needs more than vdd - 0.2 V at 1.62 V, which its PMOS feed cannot supply. Note that the p-well to deep n-well capacitance then loads outp and outn. It is not in the netlist.

The bias resistors and coupling capacitors form a 40 ns time constant, so the gate bias settles within about 200 ns of vbb.

## Bias replica

The replica in the bias block is one finger of the follower (nfet_01v8_lvt, W = 2, L = 0.15, body on source) in series with a res_high_po resistor (w = 0.69, l = 80, about 38 kOhm) to vss. One PMOS mirror unit feeds it 20 uA from `iref`, which is the current of one sink finger, so the replica runs at the follower current density. Its gate and drain form `vbb`, and its source sits at about 20 uA times 38 kOhm. Because the follower gates carry no DC current, the buffer output common mode equals that source voltage plus the V_GS difference between follower and replica. That difference is 5 to 60 mV, largest at ff_cold, where the follower's higher V_DS lowers its threshold most.

At the slow corners vbb reaches 1.45 V at 1.62 V, so the PMOS feed is at the edge of saturation and delivers about 17 uA instead of 20 uA. The output common mode still stays inside the plan's 0.6 to 0.8 V window for the latch's clock pair.

## Prescaler load

The testbenches load the buffer with `prescaler_div2`, a CML divide-by-two built from two D-latches in a loop. Each latch is an lvt clock pair on a mirrored tail of about 0.3 mA, with a tracking pair, a cross-coupled hold pair and 2 kOhm res_high_po loads. It runs from its own supply `vddp`, so its current is not counted as the macro's.

An lvt transistor needs 0.69 to 0.77 V of V_GS at 10 uA/um at the slow corners. A clock pair on a tail source therefore starves with its gates at 0.6 to 0.8 V. To avoid this, the prescaler AC-couples its clocks (0.2 pF) and rebiases them about 0.3 V above the tail gate. Its input then does not depend on the buffer output common mode.

## Results

The figures below come from a block-level ngspice transient, run once while the block was designed and not part of the sign-off benches, of the buffer driving `prescaler_div2` with 20 fF wire loads on outp and outn. An ideal differential sine drives tp and tn (common mode 0.65 V, 2.44 GHz), and vbb and vbn come from the bias generation described above, fed by an ideal 20 uA `iref`. The run is 20 ns long with a 2 ps step, and every figure is taken over the last 10 ns. The gain is the output peak differential voltage divided by the input peak differential voltage. The current is the mean current from the buffer's own supply.

| Corner | Input (V peak diff) | Gain | Output common mode (V) | Output (V peak diff) | Current (mA) | Divider output (GHz) | Divider output (V peak diff) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.5 | 0.857 | 0.735 | 0.428 | 1.71 | 1.220 | 0.55 |
| tt | 1.0 | 0.850 | 0.743 | 0.850 | 1.70 | 1.220 | 0.60 |
| ss_hot | 0.5 | 0.868 | 0.754 | 0.434 | 1.72 | 1.220 | 0.46 |
| ss_hot | 1.0 | 0.855 | 0.765 | 0.855 | 1.70 | 1.220 | 0.50 |
| ss_cold | 0.5 | 0.879 | 0.717 | 0.440 | 1.69 | 1.220 | 0.46 |
| ss_cold | 1.0 | 0.870 | 0.726 | 0.870 | 1.68 | 1.220 | 0.50 |
| ss_cold | 1.2 | 0.855 | 0.735 | 1.026 | 1.67 | 1.220 | 0.51 |
| ff_cold | 0.5 | 0.827 | 0.681 | 0.414 | 1.69 | 1.220 | 0.66 |
| ff_cold | 1.0 | 0.822 | 0.686 | 0.822 | 1.68 | 1.220 | 0.69 |

With 1.2 V peak differential at ss_cold, the total harmonic distortion of the output is 1.0%, so the followers do not clip. The same run at 2.1 and 2.8 GHz with 0.5 V input gives gains from 0.82 to 0.88 and a divider output of exactly half the input at every corner. At 2.44 GHz the buffer loads the tank with 13 fF differential. Its input resistance is negative (-15 to -27 kOhm differential), because a follower with a capacitive load feeds energy back to its gate. This is far above the tank's own parallel resistance.

The prescaler alone was also driven with an ideal 0.25 V peak differential clock at common modes of 0.6 and 0.8 V and at 2.1 and 2.8 GHz. It divides by two at every corner, with an output of 0.39 to 0.65 V peak differential (lowest at ss_hot, 2.8 GHz). At 0.1 V peak differential it fails at tt, ss_hot and ff_cold.
