# High-performance phase noise through the tail

## What was seen

The first runs of the `phase_noise` bench, `signoff sim signoff/okalo.toml phase_noise --corner CORNER --at mode=1 -j 1` on the extracted core (2026-12-24, 17:38 to 17:46 UTC, outside CI), gave `pn_1m_dbc` of -108.95 dBc/Hz at tt, -113.42 at ss_hot, -109.64 at ss_cold and -103.84 at ff_cold against the -114 dBc/Hz row. The low-power runs met their -108 dBc/Hz row at every corner, with the least margin at ff_cold (-108.35 dBc/Hz).

## Cause

At every corner the largest share at 1 MHz is the tail and its filter, carried by noise at the offset through the frequency's static sensitivity to the current into `top`: -110.3 dBc/Hz at tt and -104.6 at ff_cold, against the plan's -126 dBc/Hz line. The step gives df/dI of -45.9 MHz/mA at tt and -73.5 MHz/mA at ff_cold. The tail gate carries 5.0 nV/sqrt(Hz) at 1 MHz with the filter in place (5.4 at ff_cold), mostly the filter resistor's noise above the filter's corner and the bias mirror's noise behind it. This is the path that design review CR-1 estimated at about -110 dBc/Hz at tt. Every other group stays between -116 and -142 dBc/Hz, and the white noise near the carrier alone gives -117.7 to -121.2 dBc/Hz. The pairs (-116.6 to -119.6) and the tuning source and varactor bias (-120.9 to -122.3) are over their own budget lines too, by 3 to 7 dB, the latter mainly because K_VCO is about 210 MHz/V rather than 100 MHz/V (design review CR-4).

## Attempts

Each attempt was judged with `signoff sim signoff/okalo.toml phase_noise --corner CORNER --at mode=1 -j 1` on the extracted core (2026-12-25), at ff_cold, where df/dI is largest, and at tt. The start-up runs are `signoff sim signoff/okalo.toml startup --at mode=0` at ss_hot and ss_cold, four samples each.

| Attempt | Change | `pn_1m_dbc` at tt | at ff_cold | Start-up rows |
| --- | --- | ---: | ---: | --- |
| 1 (00:17 UTC) | tank wiring in the top level (design review CR-5), filter 2 MOhm with a 12.8 pF MIM | -114.93 | -113.23 | not run |
| 2 (00:22 UTC) | tail of 16/1 units in place of 8/0.5, filter 4 MOhm | -115.30 | -114.17 | `fast_settle` -4.18% at ss_hot, `startup_frequency` 2.57 MHz at ss_cold, both missed |
| 3 (00:29 to 00:47 UTC) | filter 8 MOhm with a 6 pF MIM, varactor taps from 1 to 2.9 and 4.1 pF, tuning resistor from 710 to 250 Ohm | | -113.77, -113.85, -113.98 | `fast_settle` met, `startup_frequency` 2.45, 2.01, 1.83 MHz at ss_hot |
| 4 (00:54 UTC, whole sign-off run) | filter MIM 8.2 pF, taps 3.5 pF | -115.35 | -114.12 | `startup_frequency` 2.2 MHz at ss_hot, and `startup_gain` 1.91 (design failure note startup-gain-tank-wiring) |
| 5 (01:29 UTC) | a MOS capacitor of 46 tail fingers on the gate and a 4.6 pF MIM, taps 5.9 pF, low-power tail 1.54 mA | | -114.19 | met, `startup_frequency` at most 1.75 MHz |

After attempt 1 the largest shares at ff_cold were the filter resistor (-119.6 dBc/Hz) and the tail's own noise (-120.2). The 16/1 tail quarters the flicker noise at the same gate voltage and adds its own gate capacitance to the filter, and the longer resistor lowers its noise current. Attempt 2's 12.8 pF MIM, with the larger tail and diode gates, slowed the diode's slew while `fs` is held (design failure note fast-settle-filter-capacitance). Beyond 8 MOhm the resistor's own distributed capacitance sets its noise at 1 MHz (design failure note filter-resistor-distributed). In attempts 3 and 4 the frequency 300 ns after enable followed the varactor gates' mean, which the growing amplitude still moves after release, so the larger taps hold them closer. A MOS capacitor only loads the diode's slew over the last few hundred millivolts, where it inverts, so attempt 5 carries most of the added capacitance that way.

## Result

With attempt 5, and the tank runs widened to keep the wiring at 0.894 Ohm, `signoff run signoff/okalo.toml` (2026-12-25, 01:39 UTC, commit 83084f8) met `phase_noise_hp` at every corner: -115.32 dBc/Hz at tt, -114.82 at ss_hot, -116.34 at ss_cold and -114.18 at ff_cold. The low-power row gave -115.05, -113.28, -116.27 and -115.47 dBc/Hz. At ff_cold, the worst corner, the white noise near the carrier gives -118.1 dBc/Hz and the noise at the offset -116.5. By group the pairs give -117.2, the tail and filter -119.2, the tuning source and varactor bias -123.0 and the inductor -127.2 dBc/Hz. Of the slow sources the current into `top` gives -117.1 (df/dI of -66.05 MHz/mA), `vtune` -126.8, each varactor gate -128.4, `vbp` -132.8 and `vdd` -187.7 dBc/Hz. Every budget line but the bank switches' is still exceeded: the pairs and inductor together give -116.8 against -121, the tail and filter lie 6.8 dB over -126 and the tuning source and varactor bias 5.0 dB over -128 (at a K_VCO of 211 MHz/V). The row is met because the plan's lines add to -118.9 dBc/Hz, 4.9 dB under it.
