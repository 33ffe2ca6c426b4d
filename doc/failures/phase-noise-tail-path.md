# High-performance phase noise through the tail

## What was seen

The first runs of the `phase_noise` bench, `signoff sim signoff/okalo.toml phase_noise --corner CORNER --at mode=1 -j 1` on the extracted core (2026-12-24, 17:38 to 17:46 UTC, outside CI), gave `pn_1m_dbc` of -108.95 dBc/Hz at tt, -113.42 at ss_hot, -109.64 at ss_cold and -103.84 at ff_cold against the -114 dBc/Hz row. The low-power runs met their -108 dBc/Hz row at every corner, with the least margin at ff_cold (-108.35 dBc/Hz).

## Cause

At every corner the largest share at 1 MHz is the tail and its filter, carried by noise at the offset through the frequency's static sensitivity to the current into `top`: -110.3 dBc/Hz at tt and -104.6 at ff_cold, against the plan's -126 dBc/Hz line. The step gives df/dI of -45.9 MHz/mA at tt and -73.5 MHz/mA at ff_cold. The tail gate carries 5.0 nV/sqrt(Hz) at 1 MHz with the filter in place (5.4 at ff_cold), mostly the filter resistor's noise above the filter's corner and the bias mirror's noise behind it. This is the path that design review CR-1 estimated at about -110 dBc/Hz at tt. Every other group stays between -116 and -142 dBc/Hz, and the white noise near the carrier alone gives -117.7 to -121.2 dBc/Hz. The pairs (-116.6 to -119.6) and the tuning source and varactor bias (-120.9 to -122.3) are over their own budget lines too, by 3 to 7 dB, the latter mainly because K_VCO is about 210 MHz/V rather than 100 MHz/V (design review CR-4).

## Next step

Lower the tail's current noise at 1 MHz by about 6 dB at tt and 11 dB at ff_cold, or the conversion through df/dI by as much. The filter's corner would have to sit well below 65 kHz (more capacitance on the tail gate, or a larger resistor) while the fast-settle release stays within 2%. The circuit was not changed in this run of work. The row stays on the pending list.
