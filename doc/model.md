# Frequency and phase-noise model

## Frequency

The model gives the oscillation frequency of every bank code at both ends of `vtune` from the charge that the tank takes along the cycle, not from the period of the transient. The `tuning` bench computes it at its own corner and mode, on the same netlists as its transients (the extracted core beside the schematic bias, buffer and inductor), and prints `model_error_pct`, the largest difference between the model and the transistors over the 16 points, which the row `model_agreement` limits to 1%.

For each point the model takes the last whole cycle of the running transient and samples every node that carries the swing or an AC-coupled bias at 16 evenly spaced phases, phase 0 being a rising zero crossing of `tp - tn`. The nodes are the tank nets, the common node, the PMOS and varactor gates and their taps, the tail gate, the varactor source and drain, the bank switch nodes and the buffer's gates. At each phase an `.ac` of the whole oscillator without its inductor holds every one of those nodes through a 0 V source at its sampled value and drives it at its own slope over the cycle (dv/dtheta in V/rad, from the trigonometric interpolation of its 16 samples), so the circuit moves along the transient's path. The record holds I = (I_tp - I_tn) / 2, the current into the tank nets, and Im(I)/w is the charge q' = dq/dtheta that the tank takes per radian at that phase. It is read from 2 to 3 GHz.

If you change the deck, keep the nodes driven along the cycle. A test current between `tp` and `tn`, with the other nodes free at AC, is answered by the tank's common mode and `top` through the conducting half of each pair, which never happens in the cycle, and the capacitance over the swing then reads up to 2.6% low at high codes and at cold (design failure note model-agreement-ff-cold).

The capacitance over the swing is the part of that charge along the slope v1' of the swing's fundamental, C_eff = mean(q' v1') / mean(v1'^2), with v1' taken from the Fourier series of the record's last cycle. For a single nonlinear capacitance under a sinusoidal swing this is mean(2 C(theta) cos^2 theta). The tank's zero-phase frequency then follows from C_eff(f), the inductor, its pad capacitance and a series loss R_s, w^2 = 1/(L C) - (R_s/L)^2 at constant C. L, the pad capacitance and the inductor's own resistance are read from the `okalo_inductor` subcircuit. R_s also holds the tank wiring, `rw_tp` and `rw_tn` in the top level `okalo_vco` (Core layout, Floorplan), because the `.ac` leaves them open once the inductor is taken out. The harmonic (Groszkowski) shift, df/f = -1/2 sum (n^2 - 1) (V_n/V_1)^2 over the tank voltage's harmonics 2 to 5, is subtracted last. The harmonics are taken over whole cycles of the same record. A core current that is a function of the tank voltage balances the reactive power of its harmonics weighted by harmonic number, which gives the weight n^2 - 1. The plain sum, with the weight (n^2 - 1)/n, gives a third of a van der Pol oscillator's shift.

Taking the charge over the cycle matters. The varactors and the pairs' capacitance move strongly with the swing, and the small-signal capacitance at the mean operating point puts the frequency 4 to 10% low (an experiment at tt, high-performance mode, codes 0, 4 and 7).

Replays that re-ran only the model's `.ac` step on the kept transients of the `tuning` runs of 2026-12-25 put the worst error of each of the eight corner and mode runs between 0.09 and 0.32%. At ss_cold and tt in high-performance mode the model reads 0.13 to 0.21% low at every point. That remainder is the harmonic-shift formula, which is an approximation.

The bench writes `model_table.txt` beside `tuning_table.txt`, with the transistors' and the model's frequency of every point. `tuning_table.txt` also holds the transistors' frequency of every code at `vtune` = 0.8 V, where the control logic counts, read over the same window as the ends. The model is not run there.

## Phase noise

The `phase_noise` bench (`python3 -m okalo.phase_noise`) estimates the phase noise at 100 kHz and 1 MHz from the carrier at its own corner and mode, on the extracted core with the schematic bias, buffer and inductor. ngspice has no periodic steady-state or periodic noise analysis, and its devices make no noise in a transient, so the estimate is built from `.noise` runs at operating points frozen at 16 phases of the cycle, weighted by sensitivities that transients give. It is an estimate, not a simulation of the noisy oscillator.

### What is simulated

Every run is at code 4 and `vtune` = 0.8 V, the band centre, where K_VCO is largest. The oscillator is started as in the running benches (enabled from the start, a differential kick, `fs` held for 25 ns) and read from 35 ns on.

1. Static sensitivities. Seven transients of 70 ns, each started from its own operating point, differ only by one DC step: none (the reference), 0.1 mA drawn out of `top`, +50 mV on `vtune`, the tap of the `vgp` varactor gate (`tvp`) held 50 mV above `vss`, the tap of the `vgn` gate (`tvn`) held the same, `vbp` held at 50 mV, and +50 mV on the supply. Each sensitivity is the frequency change over the step, read from the rising crossings of the same 35 to 70 ns window (about 85 cycles). The taps' step is shared by the two gates, so each gate is given half of it, and `vbp` reaches both PMOS gates, so each is given half as well.
2. Impulse sensitivity. Two transients of about 120 ns from the same start, with a 2 ps step limit and the same breakpoints, one with current impulses and one with the impulse sources at zero. Sixteen triangular impulses of 20 ps go into `tp`, then sixteen into `top`, six cycles apart. They come in pairs of opposite sign one whole number of cycles apart, so each pair sits at one phase and the next pair an eighth of a cycle later. The charge at `tp` is 1% of C_d A_d, with C_d = 1.40 pF and A_d the differential peak of the reference (12.4 fC at tt in high-performance mode). The charge at `top` is four times larger, because the sensitivity there is about a third of the tank's and its mean is compared with the step's df/dI.
3. Device densities. The last cycle of the reference is sampled at 16 phases, and at each phase a `.noise` run holds every node that carries the swing or an AC-coupled bias at its sampled value through a 1 MH inductor. `tp`, `tn` and `top` are held through 0 V sources instead, whose currents are the nodes' short-circuit noise. A chain of controlled sources forms one weighted output from those currents and from the voltages of the slow nodes, so the noise of a device that reaches several nodes adds with its correlation. ngspice then reports every device's share of that output. In high-performance mode the same runs are repeated with a 0 V source from `pbias` to the tail gate, which bypasses the filter resistor and changes nothing else (in particular not `fs`, which would also short the varactor gate taps). The sensitivities are reused in that case, because the bypass carries no DC current and leaves the operating point as it was.

### The estimate

The impulse sensitivity h(theta) in rad/C is taken from each pair as

    h = (dphi_a - dphi_b) / (q_a - q_b)

where dphi is the excess phase gained across an impulse, averaged over the last three cycles before the next one. The part of dphi that is even in q cancels. A Fourier series with the mean h0 and three harmonics is fitted to the eight pairs of each node. The sensitivity at `tn` is not simulated. By the tank's symmetry it is h_tn(theta) = h_tp(theta + pi).

Every device d is counted once in each of two parts, and the estimate is their sum over devices:

    L(f_m) = sum over d of [ L_white,d(f_m) + L_offset,d(f_m) ]

White noise near the carrier and its harmonics enters through the harmonics of the sensitivity, without its mean. At phase theta_j the output of the carrier run is

    y_j = sum over k in {tp, tn, top} of (h_k(theta_j) - h0_k) i_k

with i_k the short-circuit current of node k at f_0. If D_d,j is device d's density in y_j (rad/s per sqrt(Hz)), then

    L_white,d(f_m) = mean over j of D_d,j^2 / (2 (2 pi f_m)^2)

Noise at the offset itself (flicker, and the filtered noise of the slow nodes) enters through the static sensitivities and, at the tank nodes, through h0. A device that sits behind one of the slow voltage nodes is read from

    z_v = K_vt v(vwell) + K_vgp v(vgp) + K_vgn v(vgn) + (K_vbp / 2) (v(gp1) + v(gp2)) + K_vdd v(vdd)

and every other device from

    z_i = K_top i_top + (h0_tp / 2 pi) (i_tp + i_tn)

both taken at f_m, with each K the step's df/dx in Hz per V or per A (injected). If A_d,j is device d's density in z at phase theta_j (Hz per sqrt(Hz)), then

    L_offset,d(f_m) = (mean over j of A_d,j)^2 / (2 f_m^2)

The amplitude is averaged before it is squared, because a slow noise source is the same process at every phase of the cycle. The tuning resistor, the PLL's 500 Ohm source, the tuning wire and the varactors sit behind `vwell`. The varactor gate and tap resistors and the tap switches sit behind the varactor gates, the PMOS gate resistors and the `vbp` tie behind the PMOS gates, and the supply's 0.3 Ohm behind `vdd`. The step behind each K already holds everything that such a device's noise does to the frequency, so these devices are not read from z_i, and no noise at the offset is counted through a slow node and again through the node currents.

Each device is put in one group by the nets of its extracted instance (a resistor drawn as a chain of segments takes the nets at the chain's ends): pairs (with the PMOS gate resistors), tail and filter (with the fast-settle switch and its dummies), tuning source and varactor bias, bank switches, inductor, bias and buffer, and the fixture and load (the bench's pin resistors, supply resistance and prescaler). A noise print whose device totals do not add up to its output density, a device that belongs to no group, or a poly resistor that makes no noise in any run stops the bench.

### Figures

The bench prints these figures, and writes the share table to `pn_shares.txt` in its run folder. The table gives every group's share and every slow source's share at 1 MHz and 100 kHz, each beside the budget line that holds it: the current into `top` under the tail line, `vtune` and the varactor gates under the tuning-source-and-varactor-bias line, `vbp` against the pairs' own share less 20 dB, and `vdd` under no line. It also gives the tail gate's density with the filter in place and bypassed, and the step's df/dI at `top` beside the impulse sensitivity's mean.

| Figure | Meaning |
| --- | --- |
| `pn_1m_dbc` | L at 1 MHz, filter in place (rows `phase_noise_hp` and `phase_noise_lp`) |
| `pn_100k_dbc` | L at 100 kHz, filter in place |
| `filter_gain_100k_db` | L at 100 kHz with the filter bypassed less L with it in place (high-performance mode only, stretch row `tail_filter`) |
| `tail_gate_1m_nv`, `tail_gate_100k_nv` | the tail gate's noise density in nV/sqrt(Hz), rms over the phases, filter in place |
| `tail_gate_bypass_1m_nv`, `tail_gate_bypass_100k_nv` | the same with the filter bypassed (high-performance mode only) |
| `top_dfdi_mhz_per_ma` | df/dI of a current injected into `top`, from the step |
| `top_h0_mhz_per_ma` | the impulse sensitivity's mean at `top`, h0 / (2 pi) |
| `kvco_mhz_per_v` | df/dV of `vtune`, from the step |
| `top_h0_ratio_db` | the impulse sensitivity's mean at `top` against the step's df/dI, 20 log10 of their ratio |
| `gate_vgp_mhz_per_v`, `gate_vgn_mhz_per_v` | df/dV of each varactor gate, from the step on its tap |
| `share_top_1m_dbc`, `share_vtune_1m_dbc`, `share_vgp_1m_dbc`, `share_vgn_1m_dbc`, `share_vbp_1m_dbc`, `share_vdd_1m_dbc` | each slow source's share at 1 MHz: the noise at the offset that reaches the frequency through that node |
| `share_tuning_1m_dbc` | `vtune` and both varactor gates together, the tuning-source-and-varactor-bias line's slow part |
| `share_tuning_plan_kvco_1m_dbc` | the same share scaled to the plan's K_VCO of 100 MHz/V, to show what the measured K_VCO costs |

For a plot of L against offset, the folder also holds `pn_isf.txt` (the pairs' phases, sensitivities, steps and charges, and the fitted series of `tp` and `top`), `pn_curve_filter.txt` and `pn_curve_bypass.txt` (L in total, white, at the offset and by group at 10 kHz, 100 kHz, 1 MHz and 10 MHz), and `pn_devices_*.txt` (every device's group, path, white density and offset densities). The white part falls exactly as 1/f_m^2, so the curve between the four offsets can be drawn from the white part and the offset part separately.

### Results

These are the `phase_noise` runs of `signoff run signoff/okalo.toml` on a working tree at commit 83084f8 (2026-12-25, started at 01:39 UTC), on the extracted core with the tank loop's 0.894 Ohm of wiring in the top level. Levels are in dBc/Hz.

| Corner | Mode | `pn_1m_dbc` | `pn_100k_dbc` | `filter_gain_100k_db` | df/dI at `top` (MHz/mA) | h0/(2 pi) at `top` (MHz/mA) | K_VCO (MHz/V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | -115.32 | -88.65 | 16.28 | -39.33 | -17.30 | -215.6 |
| tt | 0 | -115.05 | -88.99 | | -29.27 | -12.81 | -244.7 |
| ss_hot | 1 | -114.82 | -90.33 | 10.11 | -17.47 | -7.22 | -201.2 |
| ss_hot | 0 | -113.28 | -89.62 | | -14.07 | -9.89 | -217.8 |
| ss_cold | 1 | -116.34 | -89.66 | 17.79 | -43.34 | -18.12 | -210.0 |
| ss_cold | 0 | -116.27 | -90.94 | | -29.45 | -25.54 | -244.6 |
| ff_cold | 1 | -114.18 | -85.51 | 18.56 | -66.05 | -35.76 | -211.5 |
| ff_cold | 0 | -115.47 | -87.47 | | -50.84 | -21.12 | -245.8 |

The shares at 1 MHz in high-performance mode are below, against the plan's budget lines (6 dB higher in low-power mode).

| Group | Budget | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| pairs | -121 (with the inductor) | -118.1 | -117.2 | -119.7 | -117.2 |
| inductor | | -126.6 | -125.0 | -127.8 | -127.2 |
| tail and filter | -126 | -123.7 | -130.7 | -123.4 | -119.2 |
| tuning source and varactor bias | -128 | -121.4 | -120.2 | -122.2 | -123.0 |
| bank switches | -130 | -141.4 | -138.5 | -142.1 | -142.8 |
| bias and buffer | | -141.9 | -137.7 | -141.9 | -145.7 |
| white part, every device | | -118.7 | -117.8 | -120.8 | -118.1 |
| at the offset, every device | | -118.0 | -117.8 | -118.3 | -116.5 |

Each slow source's share at 1 MHz in high-performance mode, through its own step:

| Source | Budget line | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| current into `top` (`share_top_1m_dbc`) | tail and filter, -126 | -121.53 | -128.32 | -121.74 | -117.07 |
| `vtune` (`share_vtune_1m_dbc`) | tuning source and varactor bias, -128 with both gates | -125.72 | -125.39 | -126.44 | -126.84 |
| varactor gate `vgp` (`share_vgp_1m_dbc`) | as above | -126.47 | -124.88 | -127.31 | -128.41 |
| varactor gate `vgn` (`share_vgn_1m_dbc`) | as above | -126.45 | -124.86 | -127.29 | -128.39 |
| `vbp` (`share_vbp_1m_dbc`) | the pairs' own share less 20 dB | -126.62 | -122.51 | -125.71 | -132.83 |
| `vdd` (`share_vdd_1m_dbc`) | none | -185.60 | -176.90 | -197.39 | -187.72 |

Both rows are met at every corner. The high-performance row holds 0.18 dB at ff_cold and the low-power row 5.28 dB at ss_hot. Inside the high-performance row, three lines are still over the plan's budget:

- The tail and filter lie 2.3, 2.6 and 6.8 dB over their -126 line at tt, ss_cold and ff_cold, and 4.7 dB under it at ss_hot, where df/dI at `top` is smallest. The tail's noise at the offset reaches the frequency through the amplitude, so its share follows df/dI, which is largest at ff_cold (-66.05 MHz/mA).
- The tuning source and varactor bias (`vtune` and both gates, `share_tuning_1m_dbc`) lie 5.0 to 7.7 dB over -128 at every corner. At the plan's K_VCO of 100 MHz/V the same share would be -126.3 to -129.6 dBc/Hz (`share_tuning_plan_kvco_1m_dbc`), so the measured K_VCO of 201 to 216 MHz/V costs 6.1 to 6.7 dB.
- `vbp`'s share should lie 20 dB under the pairs' own, and it lies 4.5 dB (ff_cold) to 16.2 dB (ss_hot) above that line.

The pairs and inductor together give -116.5 to -119.0 dBc/Hz against their -121 line. The row is met all the same because the plan's lines add to -118.9 dBc/Hz, which leaves 4.9 dB to the -114 dBc/Hz row, and the excess over the lines uses up all but 0.18 dB of it at ff_cold. These lines are on the pending list (design failure note phase-noise-tail-path).

The filter's corner is now near 1 kHz. With the filter in place the tail gate carries 0.60 to 0.73 nV/sqrt(Hz) at 1 MHz and 3.45 to 4.16 nV/sqrt(Hz) at 100 kHz, and 17.19 to 20.11 and 39.99 to 43.83 nV/sqrt(Hz) with its resistor bypassed, so `tail_filter` is met at every corner (design failure note tail-filter-gain). At 100 kHz the tail and filter and the tuning source and varactor bias give the largest shares (-92.6 and -92.2 dBc/Hz at tt).

The impulse sensitivity's mean at `top` reads 5.3 dB (ff_cold) to 7.7 dB (ss_hot) under the step's df/dI in high-performance mode (`top_h0_ratio_db`), and 1.2 to 7.6 dB under it in low-power mode. The phase is read before the amplitude and the AC-coupled bias nodes settle (see What is left out), so `top` enters through the step. The gap is on the pending list.

### What is left out

- The white noise is taken at f_0 only and applied to the bands near every harmonic. That is exact for a source whose path to a held node does not change with frequency, such as the pairs' channels, and approximate for one behind a capacitor.
- The sensitivity's series stops at the third harmonic.
- A device's noise at the offset is averaged over the cycle as an amplitude with constant weights. This is exact where the device's transfer to the output keeps its sign over the cycle, which holds for the tail, the filter, the bias and every device behind a slow node. The correlation of a pair device's modulation with h(theta) (the mean of the effective sensitivity) is not carried beyond h0.
- The phase is read three to six cycles after an impulse, before the amplitude has settled, so the impulse sensitivity misses the slow conversion through the amplitude. At `top` it reads 5 to 8 dB under the step's df/dI in high-performance mode (-17.3 against -39.3 MHz/mA at tt), which is why the slow nodes enter through the steps. A 1 MHz current tone into `top` at tt moved the frequency by 41.7 MHz/mA, so the step's path reads 0.8 dB high there (`doc/isf-check.md`). The gap to h0 is not scatter. Two more pairs of impulse chains at tt in high-performance mode, started 1.3 and 3.7 ns later, gave h0/(2 pi) at `top` of -21.5 and -21.7 MHz/mA, and the rms of h at `tp` within 6%.
- The steps are DC steps, each from its own operating point, so every bias node has settled to the step. The varactor gate taps settle with about 4 us, so at 1 MHz the gates partly follow `vtune` through the varactors, and the `vtune` and varactor gate shares there are upper bounds.
- The supply is noiseless apart from the fixture's 0.3 Ohm. Noise that the PLL or the supply bring is for the system budget, through `kvco_mhz_per_v` and the pushing row.

### Cost

In the sign-off run above, one `phase_noise` run took 9.1 to 10.4 minutes of ngspice elapsed time, summed from the `Total elapsed time` line of each session's log, which bounds its CPU time from above because other runs shared the cores: 248 to 325 s for the seven step transients (4 ps step limit), 219 to 295 s for the two impulse chains (2 ps) and 8 to 101 s for the `.noise` runs (240 analyses a case, two cases in high-performance mode, slowest at ff_cold). The bench runs at most three ngspice sessions at once, and a run took 245 to 324 s of wall time. The eight runs took 75.7 CPU-minutes in all, and the planted fault on `phase_noise_lp` added four low-power runs of 4.1 to 5.8 CPU-minutes, 19.7 in all. Other runs shared the 8 cores while these were made, so these times are not those of an idle machine.

The impulse chains of the tt high-performance run of 2026-12-24 were run again with a 1 ps step limit (60 and 61 s of CPU, 18:00 UTC, under signoff's ngspice start-up file). h0 at `tp` moved by 1.6%, the first harmonic at `tp` by 0.2% and h0 at `top` by 0.2%, so the 2 ps step was kept.
