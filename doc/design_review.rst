Design review
=============

The plan of OKALO was reviewed before design work began, and again later against the specification. Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where a finding is not covered yet, the table says so and why. Runs named here are ``signoff run signoff/okalo.toml`` (all rows at all of their corners) and ``signoff sim signoff/okalo.toml BENCH`` (one bench).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At 1.62 V and -20 C a DC-coupled complementary stack needs 1.33 to 1.59 V of V_GS,n plus V_SG,p, so the tail falls into triode.
     - Serious
     - The pfet_01v8 pair is cross-coupled through cap_mim_m3_1 with its n-well and sources on the common node. Its gates are held at ``vss`` (``vbp``), the lowest bias that keeps it saturated, because a replica would clamp there anyway.
     - The ``startup`` row at ss_cold, and ``tail_vsd_margin_mv`` printed by the ``startup`` bench.
   * - DR-2
     - With the varactor gates on the tank, inversion needs ``vtune`` of 1.2 to 1.7 V, and the code overlap at ss_cold in low-power mode falls to 4 to 13 MHz.
     - Serious
     - Varactor gates are AC-coupled through 2.5 pF and biased to ``vss`` through 1.2 MOhm, with source, drain and n-well on the tuning node. The C-V midpoint lies at 0.59 to 0.79 V.
     - ``band_overlap`` at every corner and mode, and the ``varactor_cv`` bench at every corner with the design's own rows ``varactor_transition`` and ``varactor_monotonic``. With the n-well on the source and drain the C-V dipped by about 1% of its span between 0.2 and 0.3 V at ss_cold; with the n-well on ``vdd`` (see DR-3 and FC-5) it rises monotonically at every corner.
   * - DR-3
     - With the varactor well on ``vdd``, pushing reaches 23 to 47 MHz/V.
     - Serious
     - The varactor n-well was first tied to its source and drain on the tuning node. It is now on ``vdd`` again, with the gates AC-coupled and biased to ``vss`` (DR-2), to make the C-V monotonic (FC-5). The finding's figures were for gates on the tank; with AC-coupled gates the body effect raises the frequency with ``vdd`` while the pairs lower it, so the two partly cancel: on the schematic at tt the pushing went from 12.3 to 14.9 MHz/V in low-power mode and from 32.6 to 8.9 MHz/V in high-performance mode (``signoff sim`` of ``pushing``, 2026-12-24).
     - The ``pushing`` row in both modes at tt: 16.55 MHz/V in low-power and 0.96 MHz/V in high-performance mode on the extracted core (``signoff run signoff/okalo.toml``, 2026-12-24, 05:40 UTC).
   * - DR-4
     - DC-coupled followers put the buffer output near 0 V, so the sinks have no V_DS.
     - Serious
     - Followers are AC-coupled through 0.39 pF and biased from a replica (``vbb``). Each follower sits in its own deep n-well with its body on its source.
     - ``swing`` at ss_hot, ``main_corners`` at every corner, and the design's own row ``latch_common_mode`` on the output common mode that ``main`` prints.
   * - DR-5
     - Three times the tank loss at ss_hot in low-power mode needs more pair capacitance than the tank can hold.
     - Serious
     - The target is twice the loss, switch loss included.
     - The ``startup`` row, and the design's own row ``startup_gain`` on the ratio that ``main`` prints at ss_hot, low-power, code 7.
   * - DR-6
     - Without the inductor's series loss and the harmonic shift, the frequency model is 0.5 to 1% high.
     - Serious
     - The model is to solve the zero-phase frequency with R_s and the pad capacitance.
     - Not covered yet, because the frequency model is not built. ``model_agreement`` is on the pending list.
   * - DR-7
     - Settling the tail gate to 1% of its voltage leaves 8 to 14% of the tail current missing at release, and a short run makes its own final value low.
     - Serious
     - The tail mirror diode is sized as the replica, twenty units at 400 uA (thirty-six in low-power mode), and stays on, so the same devices set the tail gate before and after release. A replica switched in only while ``fs`` was held left the tail up to 5% off at release in mismatch samples, and a diode of half the present size left it 6 to 8% low at ss_hot because the bias chain had not settled. The bias block now draws 0.45 mA at tt (operating point), over the plan's 0.3 mA. The filter switch is complementary with half-size dummies. The final amplitude comes from a second run of the same sample started settled.
     - The ``startup`` row at both slow corners, and the design's own row ``fast_settle`` on the tail current at release against its settled value (2% budget).
   * - DR-8
     - Separate impulse transients would take the phase-noise bench to 290 to 520 CPU-minutes.
     - Serious
     - Impulses are to be chained in one transient per node.
     - The ``phase_noise`` bench chains sixteen impulses at ``tp`` and sixteen at ``top`` in one transient beside one reference, and a run costs 2.0 to 2.3 CPU-minutes at every corner and mode (the model's Cost section), the bypassed filter case included. Every bench's CPU time in the CI run is recorded in the CI cost table: in the CI run of 2026-12-23 at 22:58 UTC all benches took 48.3 CPU-minutes, 30.5 of them in ``startup`` (eight mismatch samples, two runs each) and 12.0 in ``tuning``.
   * - DR-9
     - 2.22 to 2.68 GHz needs a capacitance ratio of 1.457.
     - Minor
     - The tank gives 1.67 to 1.79 with the outside capacitance.
     - ``band_low`` and ``band_high`` at every corner and mode.
   * - DR-10
     - The phase-noise budget lines add to -118.9 dBc/Hz.
     - Minor
     - Totals corrected in the budget.
     - The ``phase_noise`` bench prints every group's share beside its budget line at 1 MHz.
   * - DR-11
     - A 10 kOhm tuning resistor alone gives -120 to -116 dBc/Hz.
     - Minor
     - The tuning resistor is 710 Ohm, so with 500 Ohm from the loop filter the total stays under 1.5 kOhm at every corner.
     - The ``phase_noise`` bench counts every poly resistor and stops if one makes no noise. At tt in high-performance mode the tuning source and varactor bias give -121.4 dBc/Hz at 1 MHz, of which -124.4 come through ``vtune`` and -124.4 through the varactor gates, at a measured K_VCO of 211 MHz/V.
   * - DR-12
     - An impulse of 1% of the tank charge moves the ISF's mean by less than the step-to-step noise of two transients.
     - Minor
     - Antisymmetric impulse pairs in one transient.
     - ``test_isf`` holds the paired extractor to the ideal tank's answer at 1% of the tank charge with a second-order term that single impulses keep, and the bench's pairs at ``tp`` are 1% of the tank charge.
   * - DR-13
     - A kicked tank that cannot oscillate rings for 13 ns and is read as an oscillator.
     - Minor
     - The frequency finder drops the first 10 ns and rejects a record whose envelope is not steady or lies below a floor.
     - ``tests/test_frequency.py`` (decaying and growing sinusoids).
   * - DR-14
     - A counter on the first divide-by-two output cannot be timed at the slow corner.
     - Minor
     - The logic is to count the divide-by-32 output as a clock of its own.
     - Not covered yet, because the control logic is not built.
   * - DR-15
     - A mode change shifts the frequency at a fixed code by more than the overlap.
     - Minor
     - The logic is to hold ``fs`` and trim again after every mode change.
     - The logic bench toggles ``mode_req`` during a window, during the hold and after ``ready``, and checks that ``fs`` is held and a trim starts each time. The ``mode_toggle`` bench runs the logic through ``d_cosim`` beside the transistors at tt, and the rows ``mode_settle_low_power`` and ``mode_settle_high_performance`` hold the amplitude's settling after each change to 300 ns (14.0 and 42.9 ns in ``signoff sim signoff/okalo.toml mode_toggle --corner tt``, 2026-12-24, 17:32 UTC).

Second review
-------------

These cases concern the control logic. Each rule is written into the control logic's description and checked by the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A binary search with a one-sided count comparison can end one code away from the channel. At tt the codes lie 60 to 90 MHz apart and each spans 87 to 156 MHz (``tuning`` bench), so the code chosen can leave the channel outside its varactor range.
     - Serious
     - After the search, compare the counts of the chosen code and its neighbour, and keep the neighbour where its range holds the channel (SR-4). The logic bench must check that the channel lies inside the chosen code's range.
     - The ``logic_bench`` row. After every trim at each of the 26 corner tables, the logic bench checks that the channel lies inside the kept code's range from ``vtune`` = 1.4 V to 0.2 V, and that the kept code is one of the two whose mid-range counts bracket the target. In the ``signoff sim`` run of 2026-12-26 at 00:43 UTC, 4108 trims gave no failure, and 1637 kept the neighbour.
   * - SR-2
     - A channel change with ``en`` high and ``mode`` unchanged does not start a trim, so a hop from 2.402 to 2.480 GHz keeps a code that cannot reach the new channel.
     - Serious
     - Start a trim whenever the channel target changes while enabled, and restart one that is running. The logic bench must hop from 2.402 to 2.480 GHz and back.
     - The ``logic_bench`` row. At each table the bench hops from 2.402 to 2.480 GHz and back with ``enable_req`` high, changes the channel inside a running window and during the ``fs`` hold, and checks that every change of the target starts a trim and that the new code reaches the new channel.
   * - SR-3
     - The first count window can open before the oscillator has reached its amplitude, so the first count reads low by tens of MHz. In ``signoff sim`` runs of the ``startup`` bench in low-power mode, four mismatch samples each, the amplitude reached 90% 86 to 89 ns after enable at ss_hot and 97 to 119 ns at ss_cold, and the row allows 300 ns; the logic cannot rely on the shorter figures.
     - Serious
     - Open the first count window at least 300 ns after ``en`` rises, plus the divider's settling. The behavioural oscillator in the logic bench must give no output edges for its first 300 ns.
     - The ``logic_bench`` row. The bench's oscillator gives no edge for 300 ns after ``en``. The bench checks that the first window, less three reference cycles of synchroniser delay, opens at least 300 ns after ``en``, and that every window's count lies within one count of the oscillator's. The first window's opening edge came 500 ns after ``en`` in the run of 2026-12-24 at 17:24 UTC.
   * - SR-4
     - Keeping the nearer count left channels above the lower code's range, since 0.8 V sits off the varactor's middle (ss_1v98_cold_high).
     - Serious
     - Keep the lower code only where its reach holds the channel (SR-5).
     - ``logic_bench``, band sweep with skewed counts.
   * - SR-5
     - The fixed 11/32 share kept codes starting above the channel at fast devices and 85 C.
     - Serious
     - Keep the lower code within 28 MHz of its count, recounted over 32 us near that.
     - ``logic_bench``, tables at 13 corners.

Review of the first cut
-----------------------

These cases were found in runs of the first cut's netlists and in its benches. Figures named below come from ``signoff sim`` runs of single benches on 2026-12-24, with the bench, corner and mode given, unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - The varactor gates (1.2 MOhm with 2.5 pF) sat 0.3 V high 400 ns after enable at ss_cold in low-power mode, which put the frequency a bank step above its settled value. The bank switch nodes and the buffer gates were still moving too.
     - Serious
     - Every AC-coupled bias node now settles while ``fs`` is held. The varactor gates reach a tap through 3 kOhm, the tap is shorted to ``vss`` while ``fs`` is held (about 11 ns), and 1.2 MOhm holds it afterwards. The PMOS gates settle through 6 kOhm (about 30 ns) with no switch, and ``vbp`` is tied to ``vss`` through about 100 Ohm (10/0.15), since a 1/0.15 tie left it 11 mV up at release once the varactor C-V had grown steeper (design failure note startup-frequency-vbp). The bank pull resistors are 8 kOhm (about 25 ns), the buffer gates about 11 ns. The ``vbn`` reference runs at 80 uA, so the tail and the tank's common mode come up about 15 ns sooner after enable. Three earlier versions missed the 2 MHz row at ss_hot (6.1, 5.5 and 3.8 MHz) and are recorded in the design failures.
     - The design's own row ``startup_frequency`` (frequency 300 ns after enable within 2 MHz of the settled frequency of the same sample) at ss_hot and ss_cold, low-power, on the four start-up samples. The ``startup`` bench also prints the varactor gates' mean in both runs. In the CI run of 2026-12-24 at 04:05 UTC (extracted core) the worst sample gave 1.49 MHz at ss_hot.
   * - FC-2
     - ``swing`` was taken at code 4 and ``vtune`` = 0.2 V, a favourable point.
     - Serious
     - The row is taken at the code and end with the least swing. ``signoff sim signoff/okalo.toml swing --corner ss_hot --at mode=0 --at code=0,4,7 --at vt=0.2,1.4`` on the extracted core gave 440, 422, 354, 335, 302 and 285 mV for codes 0, 4 and 7 at 0.2 and 1.4 V, so the bench now runs code 7 at ``vtune`` = 1.4 V.
     - The ``swing`` row at that code and end.
   * - FC-3
     - Low-power mode saved only 0.85 mA of 4.14 mA at tt, because the buffer and bias ignored the mode.
     - Moderate
     - The buffer's sinks follow ``mode`` (60 units a side in high-performance mode, 50 in low-power mode). Sized for the full load (FC-8), the buffer draws more than the plan's budget in both modes, so the low-power total stays above its 2.4 mA budget: 4.77 mA in high-performance and 3.68 mA in low-power mode at tt in the CI run of 2026-12-24 at 04:05 UTC. This is recorded with its reason and not forced.
     - The design's own row ``supply_current_lp`` at tt, listed as unmet in the pending list with its figure.
   * - FC-4
     - The latch AC-couples and rebiases its clock pair, so the buffer's output level only sets its own sinks' V_DS.
     - Minor
     - The row is restated as that margin: ``sink_headroom`` holds the lowest output voltage over the cycle at least 50 mV above the sink's V_DS,sat, which the ``main`` bench reads from the sink device at each corner.
     - ``sink_headroom`` at every corner and mode, from the ``main`` bench.
   * - FC-5
     - The description of ``varactor_monotonic`` said the capacitance falls with ``vtune``.
     - Minor
     - Corrected: the capacitance rises with ``vtune``. The row itself was unmet after two attempts (varactor lengths, finger widths). The third attempt, the n-well on ``vdd`` with source and drain on the tuning node, meets it: the surface can't accumulate, so the capacitance has no depletion minimum to pass (design failure note varactor-depletion-dip).
     - ``varactor_monotonic`` at every corner: 1 at all four corners on the extracted core, with ``varactor_transition`` from 0.771 to 0.940 V (``signoff run signoff/okalo.toml``, 2026-12-24, 05:40 UTC).
   * - FC-6
     - An NMOS settle switch on a gate that swings 0.4 to 0.5 V below ``vss`` conducts on the negative peaks after release and pumps the gate's mean.
     - Serious
     - The varactor gates' switch sits on a tap behind 3 kOhm and the tap capacitor (1 pF then, 5.9 pF since design review CR-1), which keeps about 2% of the swing on it or less. The PMOS gates have no switch.
     - The ``settle_taps`` bench (2 us after release, high-performance mode) and the design's own rows ``varactor_gate_bias`` and ``pmos_gate_bias`` (within 20 mV of their bias) at the corner ff_hot (fast devices, 1.98 V, 85 C, low passives) of ``signoff/okalo_settle.toml``. In the CI run of 2026-12-24 at 04:05 UTC (extracted core) the gates' means were -1.76 mV and -0.24 mV 2 us after release, and drifted by -0.59 mV and +0.09 mV over that time. With the varactor wells on ``vdd`` (``make signoff``, 06:14 UTC) the varactor gates' mean was -9.04 mV at 2 us and had drifted by -7.51 mV, the PMOS gates' -0.21 mV (+0.02 mV).
   * - FC-7
     - The settled reference of the ``startup`` bench started enabled with ``fs`` low, so its own bias nodes were dragged by the growing amplitude.
     - Serious
     - The second run holds ``fs`` for its first 160 ns and is read from 210 ns. The running benches hold ``fs`` for their first 25 ns after the kick and are read from 35 ns.
     - The ``startup`` bench and every running bench.
   * - FC-8
     - A follower pulls its output down only through its sink, and a half-size buffer clips at ss_cold in high-performance mode.
     - Serious
     - Each sink carries at least 2 pi f C_L V_se in its mode at ss_cold, code 0, ``vtune`` = 0.2 V, with C_L counted in full (wire, latch input, sink drains and the follower's deep n-well, about 126 fF), with a margin of about 1.45.
     - ``main_corners`` and ``sink_headroom`` at every corner and mode, and the runs recorded in the buffer notes.
   * - FC-9
     - The benches looked inside the pairs, tail and tank, which the drawn core hides.
     - Serious
     - The benches work at the core's level: the tail current through ``vsense`` in series with the core's ``vdd``, ``top`` as a port, the conductance probe as two more ``okalo_core`` instances in its own ``gain`` bench, and the C-V bench on the core with its tail off.
     - Every bench runs on the extracted core in ``signoff run signoff/okalo.toml`` (CI run of 2026-12-24 at 04:05 UTC).
   * - FC-10
     - Found in this work: with the varactor wells on ``vdd`` the varactor gates' mean keeps falling after release at ff_hot in high-performance mode, -9.04 mV at 2 us and -17.6 mV at 8 us, settling near -19.5 mV by extrapolation, against -1.76 mV at 2 us with the well on the source and drain.
     - Moderate
     - None yet. A schematic A/B run ties it to the well; one varactor side driven alone does not show it, and the model gives no gate current (design failure note varactor-gate-drift-well-on-vdd).
     - ``varactor_gate_bias`` at 2 us (met). The 8 us run is recorded in the failure note; it is not part of CI.

Review of the drawn core
------------------------

These cases were found in runs of the drawn core's extraction, with the tail, the filter, the tuning figures, the tank wiring and the drawn fingers read against the plan. Figures come from ``signoff sim`` runs of single benches on 2026-12-25 and from the sign-off run named in each row, all on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The tail's noise at the offset reaches the frequency through the amplitude. In high-performance mode df/dI at ``top`` was -45.9 MHz/mA at tt and -73.5 MHz/mA at ff_cold, the tail gate carried 5.0 nV/sqrt(Hz) at 1 MHz, and the tail and filter gave -110.3 dBc/Hz at tt and -104.6 at ff_cold against the -126 line, so ``phase_noise_hp`` missed at every corner (-103.84 dBc/Hz at ff_cold). The impulse sensitivity's mean at ``top`` reads about half of the step's df/dI, because the phase is read before the amplitude settles.
     - Serious
     - The ``phase_noise`` bench takes every slow source (the current into ``top``, ``vtune``, each varactor gate on its own, ``vbp`` and ``vdd``) through its static sensitivity from two DC steps at its own code, tuning voltage and corner, times its ``.noise`` density, and prints each share beside its budget line and the ISF's mean beside the step's df/dI. The tail's noise was lowered in five recorded attempts (design failure note phase-noise-tail-path): the tail is 108 units of 16/1 in place of 8/0.5, a quarter of the flicker noise, the filter resistor is 8 MOhm, the gate carries a MOS capacitor of 46 tail fingers beside a 4.6 pF MIM, and the tank wiring's resistance (CR-5) lowered the amplitude and df/dI. The tuning resistor went from 710 to 250 Ohm and the varactor taps from 1 to 5.9 pF, which lowered the tuning share.
     - ``phase_noise_hp`` and ``phase_noise_lp`` at every corner, and the bench's share table. In ``signoff run signoff/okalo.toml`` of commit 83084f8 (2026-12-25, 01:39 UTC) the high-performance row gave -115.32, -114.82, -116.34 and -114.18 dBc/Hz at tt, ss_hot, ss_cold and ff_cold, and the low-power row -115.05, -113.28, -116.27 and -115.47. At ff_cold the current into ``top`` gives -117.1 dBc/Hz (df/dI -66.05 MHz/mA), still 8.9 dB over the tail line, and the row is met because the other lines come in under the plan's sum (design failure note phase-noise-tail-path). ``make isf-check`` drives a 1 MHz current tone into ``top``: the transistors follow the step within 0.1 dB at tt and move 1.35 dB more than it at ss_hot, outside the 1 dB limit and on the pending list (Impulse sensitivity check against injected tones). The ISF's mean at ``top`` still reads 5 to 8 dB under the step, also on the pending list.
   * - CR-2
     - The tail filter's 250 kOhm and 9.5 pF put its corner near 65 kHz, and the resistor's own noise at the gate undid what it removed at 100 kHz (46.3 against 43.9 nV/sqrt(Hz) with the resistor shorted), so ``tail_filter`` could not pass.
     - Moderate
     - The corner is now near 1 kHz (8 MOhm with about 20 pF). A longer resistor gained nothing at 1 MHz, because its own distributed capacitance sets the noise there (design failure note filter-resistor-distributed), and a larger MIM left the tail 4% off at the release of ``fs`` (design failure note fast-settle-filter-capacitance), so the rest of the capacitance is a MOS capacitor that only loads the slew once it inverts.
     - The stretch row ``tail_filter`` and the design's own row ``fast_settle``. The ``phase_noise`` bench prints the gate's density at 100 kHz and 1 MHz with the filter in place and with its resistor shorted, at every corner in high-performance mode. In the run named under CR-1 the gate carried 3.45 to 4.16 nV/sqrt(Hz) at 100 kHz with the filter and 40.0 to 43.8 without it, ``tail_filter`` gave 10.11 dB (ss_hot) to 18.56 dB (ff_cold), and ``fast_settle`` at most -0.69% (ss_hot, sample 2).
   * - CR-3
     - An off bank switch sees up to 2.4 V across its 1.8 V gate oxide at 1.98 V.
     - Serious
     - Not repaired here. The next issue on device stress takes it, with a design row on the largest gate-to-drain and gate-to-source voltage of every core device.
     - Not covered yet. It is on the pending list.
   * - CR-4
     - K_VCO was about 210 MHz/V at ``vtune`` = 0.8 V against the plan's 100 MHz/V, which set the tuning-source and gate-bias noise lines.
     - Moderate
     - The ``tuning`` bench prints K_VCO of every code at 0.2, 0.8 and 1.4 V from 50 mV steps in high-performance mode, and the largest and smallest over the band. The noise lines are held to the measured K_VCO rather than a flatter C-V, because both phase-noise rows are met with it at every corner, and offset-biased varactor halves would add a second gate bias network to settle and to count in the noise. The tuning resistor was cut to 250 Ohm and the gate taps raised to 5.9 pF to hold the tuning share. The PLL's loop must take K_VCO over the whole range that the bench prints.
     - The ``tuning`` bench's ``kvco_max_mhz_per_v``, ``kvco_min_mhz_per_v`` and ``kvco_mid_mhz_per_v`` at every corner, and the ``phase_noise`` bench's tuning share with the K_VCO of its own point, also scaled to the plan's 100 MHz/V. In the run named under CR-1, K_VCO over every code and the three points lay between 4.3 MHz/V (ss_cold, at an end of ``vtune``) and 282.3 MHz/V (ss_cold, code 0 at 0.8 V), and at code 4 and 0.8 V between 200.0 (ss_hot) and 215.9 MHz/V (tt). The tuning share at ff_cold in high-performance mode was -123.0 dBc/Hz, and would be -129.6 at 100 MHz/V.
   * - CR-5
     - The tank loop's wiring resistance (0.80 to 0.94 Ohm a branch) reached no bench, while ``startup_gain`` held only 7.5% margin.
     - Serious
     - The top level carries the worst branch that the layout script prints as ``rw_tp`` and ``rw_tn``, half on each side between the core's tank pins and the inductor, and the frequency model adds it to the inductor's loss. With it ``startup_gain`` fell to 1.91 at ss_hot, so the low-power tail was raised from about 1.35 to 1.54 mA (design failure note startup-gain-tank-wiring). The quieter tail's taller floorplan raised the worst branch to 1.10 Ohm, so the met5 tank runs were widened from 17 to 22 um, which brought it to 0.894 Ohm.
     - ``startup_gain``, ``swing``, ``startup``, ``band_low``, ``band_high``, ``model_agreement`` and both phase-noise rows, all with the wiring in place. In the run named under CR-1, ``startup_gain`` gave 2.12 at ss_hot, ``swing`` 334.3 mV, and ``model_agreement`` 0.31% at worst after the frequency model was corrected (design failure note model-agreement-ff-cold, third attempt).
   * - CR-6
     - The drawing and the schematic used different fingers for the varactors (6 against 1 um), the bank switches (8 against 2 um) and the tail (16 against 8 um).
     - Moderate
     - Both now use the drawn geometry, which a run chose: on the schematic at tt, the 6 and 8 um fingers gave 1% less tank loss at code 7 (3.02 against 3.05 mS, ``gain``) and 4% more varactor span (168 against 161 fF, ``varactor_cv``) than the 1 and 2 um fingers. The tail is now 16/1 (CR-1). The schematic lists the instances as the merge writes them, and the reasons beside the devices were restated.
     - ``make extract`` compares every merged instance of the extraction with the schematic's width, length and finger count and fails on any difference.
