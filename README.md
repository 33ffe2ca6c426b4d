# OKALO

OKALO is a 2.4 GHz LC voltage-controlled oscillator, delivered as a hard macro on SKY130 for the Bluetooth Low Energy radio of a wearable patch. It runs from 1.62 to 1.98 V over -20 to 85 C. A complementary cross-coupled core reuses one tail current in an nfet_01v8_lvt pair and a pfet_01v8 pair across one differential 3 nH inductor. The PMOS tail's gate is fed through an RC low-pass, and a capacitor on the common node shorts the tail's noise near twice the carrier. A 3-bit bank of switched MIM capacitors sets the band and a pair of inversion-mode PMOS varactors tunes within it. A source-follower buffer drives the first divide-by-two latch of the PLL prescaler. The `mode` pin selects high-performance mode (2 mA of core current) or low-power mode (about 1.5 mA).

This release has the drawn core: pairs, tail and tank are one cell drawn by a gdstk script, checked with KLayout, Magic and netgen, and every row on the whole oscillator is simulated with the core's extraction beside the schematic bias, buffer and inductor. The frequency model is built into the `tuning` bench and the phase-noise estimate into the `phase_noise` bench (`doc/model.md`). The control logic (`rtl/okalo_ctrl.sv`, `doc/control-logic.md`) sequences `en`, `mode` and `fs` and trims the bank. It has its own self-checking bench, a reset test and a stock OpenROAD flow (`doc/flow.md`), and runs through `d_cosim` beside the transistors in the `mode_toggle` bench. The datasheet (`doc/datasheet.md`) is the user's guide to the macro.

## Block diagram

```
                 vdd
                  |  vsense (current sense wire)
   +--------------+--------------+    pbias, vbp   +------------+  iref, en, mode
   | okalo_core (drawn, extracted)|<----------------| okalo_bias |<---------------
   |  tail + RC filter + fs switch|                 | mirror,    |
   |  PMOS + NMOS pairs           |                 | replicas   |--+ vbb, vbn
   |  bank, varactors, gate taps  |                 +------------+  |
   +----+--------------------+---+                                 |
        | tp              tn |     b2 b1 b0, vtune, fs              |
        |  +--------------+  |                     +----------------+-+
        +--|okalo_inductor|--+-------------------->| okalo_buffer     |---> outp, outn
        |  | 3 nH, Q = 9  |  |                     | source followers |     (prescaler)
        |  +--------------+  |                     +------------------+
```

| Block | Contents | Simulated from |
| --- | --- | --- |
| `okalo_core` | nfet_01v8_lvt pair cross-coupled directly; pfet_01v8 pair cross-coupled through MIM capacitors, gates biased from `vbp` through 6 kOhm, n-well on the common node; PMOS tail with a low-pass of res_high_po, MOS and MIM capacitors on its gate and a complementary fast-settle switch with half-size dummies; MIM capacitor on the common node; 3-bit binary MIM bank with NMOS switches and drivers; AC-coupled inversion-mode pfet_01v8 varactors (n-well on `vdd`) whose gates settle through a switched tap while `fs` is held | the Magic extraction of `layout/okalo_core.py` (capacitance only, fingers merged) |
| `okalo_bias` | 20 uA mirror switched by `mode`, whose always-on diode is also the fast-settle replica, follower bias replica, enable switches | schematic with estimated wire loads |
| `okalo_buffer` | AC-coupled nfet source followers with mirrored sinks, whose current follows `mode` | schematic with estimated wire loads |
| `okalo_inductor` | lumped 3 nH inductor with Q = 9 at 2.45 GHz and pad capacitance, outside the drawn core | lumped model |

The core's layout, its area and the matching of its pairs are described in `doc/layout.md`.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 20 uA reference current, drawn out of the pin by your bias generator from a source of 10 MOhm or more, with at most 0.2 pF on the pin, because the pin rests near `vdd` while `en` is low; the start-up and fast-settle figures hold for this source |
| `en` | input | 1 runs the oscillator. 0 turns every branch off, but the tail's gate rises through the 8 MOhm filter, so after `en` falls with `fs` low the tail current takes 25 to 52 us to fall below 1%, the longest at ss_hot |
| `mode` | input | 1 is high-performance, 0 is low-power |
| `fs` | input | 1 shorts the tail filter resistor and the varactor gate taps, for fast settling after `en` |
| `b2 b1 b0` | input | bank code, code 7 is the lowest band |
| `vtune` | input | tuning voltage, 0.2 to 1.4 V, from at most 500 Ohm |
| `outp`, `outn` | output | buffered differential output |

The decay times in the `en` row come from ngspice runs made outside the sign-off on 2026-12-25 on commit 31a19c1 (extracted core, code 4, `vtune` = 0.8 V, at tt, ss_hot, ss_cold and ff_cold in both modes). The datasheet's Pins section gives them for each corner and mode and says how they were read.

## Results

The figures below come from three `signoff run`s on a working tree at commit 83084f8. They are not the figures of a clean-clone CI run, and `.ci/run` and `make test`, which also run the unit tests and rebuild the GDS, the extraction and the co-simulated logic, were not part of them. `signoff run signoff/okalo.toml` started on 2026-12-25 at 01:39 UTC and took 30 min 32 s of wall time on 8 cores while other runs shared the machine. Its verdict was SIGNOFF OPEN: 27 of its 28 rows were met, and the one failure, `supply_current_lp`, is on the pending list. `signoff run signoff/okalo_core.toml` (01:37 UTC) and `signoff run signoff/okalo_settle.toml` (started at 01:39 UTC) gave SIGNOFF PASS. At that commit the `mode_toggle` bench was still part of `signoff/okalo.toml`, so its rows come from that configuration's run. It now has a configuration of its own, `signoff/okalo_toggle.toml`. The control logic's rows (`logic_bench`, `logic_reset`, `logic_routed` and the four slack rows) come instead from `signoff sim` runs of the `logic` and `flow` benches (both started on 2026-12-26 at 00:43 UTC) in a clean checkout of commit 87025df, made after the trim's choice between its last two codes was changed (design failure note trim-fixed-share).

Every row on the whole oscillator was simulated with the drawn core's extraction (capacitance only, fingers merged) beside the schematic bias, buffer and inductor, which keep their estimated wire loads, and the top level carries the tank loop's 0.894 Ohm of wiring. The worst value over the row's corners, modes and mismatch samples is given. Each figure names whether it comes from the transistors or the model.

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| `main_typical`, frequency at code 4 and `vtune` = 0.8 V (transistors) | 2.4 to 2.4835 GHz | 2.4491 GHz, met | tt, high-performance |
| `main_corners`, prescaler frequency error (transistors) | at most 1% | 0.0033%, met | ss_cold, low-power |
| `band_low`, lowest trimmed frequency (transistors) | at most 2.38 GHz | 2.3254 GHz, met | ff_cold, low-power |
| `band_high`, highest trimmed frequency (transistors) | at least 2.5 GHz | 2.5974 GHz, met | ss_hot, high-performance |
| `band_overlap`, least overlap of adjacent codes (transistors) | at least 15 MHz | 70.1 MHz, met | ss_cold, high-performance |
| `model_agreement`, model against transistors over every code and `vtune` end | at most 1% | 0.309%, met | ff_cold, high-performance |
| `startup`, time to 90% amplitude (transistors) | at most 300 ns | 117.4 ns, met | ss_hot, low-power, sample 2 of 4 |
| `swing`, peak differential output at code 7, `vtune` = 1.4 V (transistors) | at least 250 mV | 334.3 mV, met | ss_hot, low-power |
| `phase_noise_hp`, 1 MHz offset (model estimate) | at most -114 dBc/Hz | -114.18 dBc/Hz, met | ff_cold |
| `phase_noise_lp`, 1 MHz offset (model estimate) | at most -108 dBc/Hz | -113.28 dBc/Hz, met | ss_hot |
| `tail_filter`, stretch row, 100 kHz gain of the filter (model estimate) | at least 4 dB | 10.11 dB, met | ss_hot |
| `pushing`, frequency change per volt of supply (transistors) | at most 30 MHz/V | 17.2 MHz/V, met | tt, low-power |
| `supply_current` (transistors) | at most 5.2 mA | 4.84 mA, met | tt, high-performance |
| `logic_bench`, failed checks of the logic's bench | 0 | 0, met | 4108 trims at 26 corner tables |
| `logic_reset`, unknown outputs after reset in Icarus Verilog | 0 | 0, met | |
| `logic_routed`, violations after detailed routing | 0 | 0, met | sky130hd |
| `logic_setup_slow`, `logic_hold_slow` (5% derate) | at least 0 ns | 4.538 ns and 0.357 ns, met | ss_100C_1v60 |
| `logic_setup_fast`, `logic_hold_fast` (5% derate) | at least 0 ns | 8.707 ns and 0.169 ns, met | ff_n40C_1v95 |
| `startup_gain`, pairs' gm over the tank's loss at code 7 (design row) | at least 2 | 2.12, met | ss_hot, low-power |
| `fast_settle`, tail current error at the release of `fs` (design row) | within 2% | -0.692%, met | ss_hot, low-power, sample 2 of 4 |
| `startup_frequency`, frequency 300 ns after `en` against the settled one (design row) | within 2 MHz | 1.74 MHz, met | ss_hot, low-power, sample 4 of 4 |
| `sink_headroom`, buffer sinks' lowest V_DS over their V_DS,sat (design row) | at least 50 mV | 139.4 mV, met | ss_hot, high-performance |
| `varactor_transition`, middle of the varactor C-V (design row) | 0.2 to 1.4 V | 0.771 to 0.940 V, met | every corner |
| `varactor_monotonic`, C-V rises monotonically over 0.2 to 1.4 V (design row) | 1 | 1, met | every corner |
| `supply_current_lp`, low-power supply current (design row) | at most 2.4 mA | 3.90 mA, missed | tt |
| `mode_settle_low_power`, amplitude within 5% after the low-power request, under the control logic (design row) | at most 300 ns | 18.2 ns, met | tt |
| `mode_settle_high_performance`, the same after the high-performance request (design row) | at most 300 ns | 49.0 ns, met | tt |
| `core_gain`, the core alone at code 7 with the lumped inductor (`signoff/okalo_core.toml`) | at least 2 | 2.36, met | ss_hot, low-power tail current |
| `core_area` (`signoff/okalo_core.toml`) | at most 0.15 mm2 | 0.1202 mm2, met | drawn |
| `varactor_gate_bias`, varactor gates' mean 2 us after release (`signoff/okalo_settle.toml`, design row) | within 20 mV | -4.45 mV, met | ff_hot, high-performance |
| `pmos_gate_bias`, PMOS gates' mean 2 us after release (`signoff/okalo_settle.toml`, design row) | within 20 mV | -0.19 mV, met | ff_hot, high-performance |

The drawn core has no DRC error in KLayout's deck or Magic's full rules, and LVS matches 74 devices and 12 ports. Every planted fault was caught: the reversed bank bit order by `main_typical`, the tuning wire drawn as 50 kOhm by `phase_noise_lp` and the `fs` hold one reference cycle short by `logic_bench` (3 of 3 in `signoff/okalo.toml`), and the missing gate via on the NMOS pair by LVS in `signoff/okalo_core.toml`.

Both phase-noise rows are met at every corner. The high-performance row is tightest at ff_cold, -114.18 dBc/Hz, where the tail's noise reaches the frequency through the amplitude with the largest df/dI at `top` (-66.05 MHz/mA). The tail was made quieter in five recorded attempts: a 16/1 tail, an 8 MOhm filter resistor and a MOS capacitor beside the filter's MIM (design failure notes phase-noise-tail-path, fast-settle-filter-capacitance and filter-resistor-distributed). With the filter's corner near 1 kHz, the stretch row `tail_filter` is met too, with 10.11 dB at ss_hot (design failure note tail-filter-gain). Inside the rows, the plan's lines for the tail, the tuning source and the pairs are still exceeded, and `vbp`'s share is not 20 dB under the pairs' own. The shares are in the Results section of the phase-noise part of `doc/model.md`. `model_agreement` is met with 0.31% at worst, at ff_cold in high-performance mode, after the model was changed to take the tank's charge along the cycle and to weight the harmonic shift by n^2 - 1 (design failure note model-agreement-ff-cold). The cases found on the drawn core and their fixes are listed in the design review under Review of the drawn core.

`supply_current_lp` is the one row not met: 3.90 mA at tt in low-power mode against the design's own 2.4 mA budget. The buffer's sinks need 2.0 mA in low-power mode (design failure note buffer-current-budget), and the low-power tail was raised to 1.54 mA because the start-up gain fell to 1.91 at ss_hot once the tank wiring was counted (design failure note startup-gain-tank-wiring). Bringing this current down is the next piece of work.

The settle configuration gives the varactor gates' mean at -4.45 mV 2 us after release, with a drift of -3.36 mV from 0.1 us to 2 us (+0.03 mV on the PMOS gates). An 8 us run on 2026-12-24, made before the varactor taps were enlarged, showed that mean still falling after 2 us (design failure note varactor-gate-drift-well-on-vdd). It was not repeated on this circuit, and the cause is open (design review FC-10).

`doc/crossings.md` and `doc/mc.md` hold the records of `make crossings` and `make mc` run on commit 1f40c7d, which has the same circuit as 83084f8. Their figures are given there and not repeated here.

The swing row is taken at the code and end with the least swing. `signoff sim signoff/okalo.toml swing --corner ss_hot --at mode=0 --at code=0,4,7 --at vt=0.2,1.4` on the extracted core, made before the low-power tail current was raised and before the varactor wells moved to `vdd`, gave these figures. The row's own run at code 7 and 1.4 V now gives 334.3 mV.

| Code | `vtune` 0.2 V | `vtune` 1.4 V |
| --- | --- | --- |
| 0 | 440.1 mV | 421.9 mV |
| 4 | 353.6 mV | 334.6 mV |
| 7 | 301.9 mV | 284.6 mV |

The unmet row `supply_current_lp` and the project's own open items, among them the impulse sensitivity's mean at `top`, the phase-noise budget lines and the trim at fast devices with high passives, 1.62 V and 85 C, are listed with their reasons in `signoff/pending`, which `.ci/run` prints before it runs the tests. The clean-clone CI run of commit 23a5db8 (`.ci/run` with an empty HOME, 2026-12-25, 03:43 to 04:11 UTC, 27 min 34 s on 8 cores, exit status 0) gave the same figures as the runs above in every configuration, and its processes took 172.7 minutes of CPU time in all (170.9 user and 1.8 system, as `.ci/run` prints it), against the plan's 240. The CI cost table in `doc/` gives each bench's share from that run. In `signoff/okalo.toml` the flow took 184 s of wall time and 278 s of CPU time, and each `phase_noise` run 9.1 to 10.4 CPU-minutes.

## Using the project

You need ngspice 45, Magic, netgen and KLayout, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, pytest, gdstk and matplotlib, GNU make, and `signoff`, the project's sign-off command, which is installed on the build machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

To run the main job (the `main` bench at the typical corner):

```
make main
```

To pass the tests (the unit tests, the core's GDS and its extraction, the control logic compiled for `d_cosim`, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs what the tests need and runs `make test`. `make layout` draws the core into `build/layout/okalo_core.gds` (`PLOT=1` also redraws `doc/okalo_core_layout.png`), and `make extract` extracts it and merges its fingers into `build/extracted/okalo_core_merged.spice`, which the benches use.

Four longer runs are made outside CI, and each has a record in the repository:

| Target | Runs | Record | Time |
| --- | --- | --- | --- |
| `make crossings` | every short bench at the seven crossing corners of `signoff/crossings/okalo_crossings.toml`, in both modes | `doc/crossings.md` | 61 minutes of wall time on 2026-12-25 (02:06 to 03:07 UTC) with `JOBS=5 TUNING_JOBS=2` on 8 cores, beside a 4-job `make mc`: the start-up runs first, then the tuning benches in a second pass on `TUNING_JOBS` jobs, since each runs four ngspice sessions |
| `make mc` | `startup` at ss_hot and ss_cold in low-power mode, on 20 fixed-seed mismatch samples each | `doc/mc.md` | 21 minutes of wall time with `JOBS=4` beside the crossing run (02:06 to 02:27 UTC) |
| `make oscillator-tables` | `tuning` at the four corners of the specification and every crossing of 1.62 and 1.98 V with -20 and 85 C for tt, ss and ff, 13 corners in both modes, two runs at a time, then the logic bench's oscillator tables | `benches/logic/oscillator_tables.txt` | 24 minutes of wall time on 8 cores (2026-12-25 23:57 UTC to 2026-12-26 00:21 UTC) |
| `make isf-check` | the phase-noise bench's sensitivities against a 20 MHz tone into `tp` and a 1 MHz tone into `top`, at tt and then ss_hot in high-performance mode | `doc/isf-check.md` | 31 minutes of wall time for both corners on 2026-12-25, beside a sign-off run |

`JOBS` sets how many ngspice runs go at once (6 by default, one core each). While you work, narrow a run with `CROSS_CORNERS`, `CROSS_MODES` and `CROSS_BENCHES`, or with `MC_CORNERS` and `MC_SAMPLES`, for example `make crossings CROSS_CORNERS=ff_1v98_hot_low CROSS_MODES=0 CROSS_BENCHES=main JOBS=1`. CI runs only the configurations at the top level of `signoff/`, which leaves the crossing configuration out. It keeps the name `okalo`, because signoff finds the locked limits by that name. Commit a record only from a full run. `make sim BENCH=startup CORNER=ss_cold` runs one bench at one corner while you design, `make gmid` rebuilds the gm/ID tables in `tables/gmid` from ngspice sweeps, and `make cost` writes the CI cost table in `doc/` from the last sign-off run. `make isf-check` compares the phase-noise bench's sensitivities with a tone 20 MHz above the carrier into `tp` and a 1 MHz tone into `top` at tt (about 12 CPU-minutes), and its record is `doc/isf-check.md`.

`make plots RUN=FOLDER` draws the datasheet plots into `doc/plots/` from the run folders of one sign-off run (`build/signoff/okalo` and `build/signoff/okalo_toggle` by default) and lists in `doc/plots/README.md` the records that each was drawn from. It stops with an error, and leaves the committed plots as they were, when a record that it needs is missing or cannot be read.

`make flow` takes the control logic through the kit's stock OpenROAD flow into `build/flow/` and prints the same figures as the `flow` bench. `doc/flow.md` describes it.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `netlist/` | one subcircuit a block, and the top level `okalo_vco` with estimated wire loads on the nets between blocks |
| `benches/` | ngspice testbenches, the shared fixture, the drive of a running oscillator and the prescaler load |
| `okalo/` | measurement code: frequency finder, impulse sensitivity extractor, tank frequency model, phase-noise combination, trim search, bench figures, gm/ID lookup |
| `scripts/` | the gm/ID table generator, the finger merge of the extraction, the corner records' writer, the CI cost table generator and the datasheet plots |
| `tables/gmid/` | generated gm/ID tables |
| `layout/` | the gdstk script that draws the core |
| `flow/` | the control logic's OpenROAD flow: its configuration, constraints, post-tree repair and routed timing at each corner |
| `signoff/` | the sign-off configurations (the whole oscillator, the mode toggle under the control logic, the drawn core, the settle taps at their own corner), the specification's limits, the pending list, and in `crossings/` the crossing corners run outside CI and the further corners of the logic bench's tables |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes, the design review, design failures and the CI cost table |
