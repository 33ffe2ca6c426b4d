# Varactor C-V not monotonic at ss_cold and ff_cold (mended)

## Symptom

The `varactor_cv` bench printed `cv_monotonic` = 0 at ss_cold and ff_cold, against the design's own row `varactor_monotonic` (1 where the capacitance never falls over 0.2 to 1.4 V). At ss_cold the small-signal capacitance falls by 1.6 fF, about 1% of its 154 fF span, between 0.2 and 0.3 V; at ff_cold by less than 0.01 fF. tt and ss_hot are monotonic. The CI run of 2026-12-23 at 22:58 UTC gave the same flags.

## Cause

The varactor gates sit at `vss` through the coupling capacitors, and source, drain and n-well follow `vtune`. A MOS capacitance falls through depletion before it rises with inversion, and at the cold corners the threshold moves that minimum just above `vtune` = 0.2 V.

## Attempts

1. Varactor lengths from 0.15 to 2 um. All dipped at ss_cold. At L = 0.15 um the overlap capacitance fills most of the dip, so 0.15 um is kept.
2. Finger widths from 0.42 to 7 um. All dipped at ss_cold.

The figures of each step were not kept; only the outcome above was recorded.

3. The n-well moved from the source and drain to `vdd`, with source and drain still on the tuning node: an inversion-mode varactor in the strict sense. With the well above the channel the surface can't accumulate, so the capacitance has no minimum to pass. `signoff sim` of `varactor_cv` on the schematic core, 2026-12-24, mode 1: at ss_cold `cv_monotonic` went from 0 to 1, the span from 139.1 to 170.1 fF and `cv_v_mid` from 0.794 to 0.890 V; at tt, ss_hot, ff_cold and the fast, hot, 1.98 V crossing it was 1 with `cv_v_mid` from 0.636 to 0.890 V. The plan had kept the well off `vdd` because of supply pushing (review finding DR-3), so `pushing` was run on the same schematic at tt: 12.3 MHz/V in mode 0 and 32.6 MHz/V in mode 1 with the well on the source and drain, 14.9 and 8.9 MHz/V with it on `vdd`. The body effect raises the frequency with `vdd` and the pairs lower it, so the two partly cancel in high-performance mode.

## Fix

Attempt 3 is kept: the varactor wells are on `vdd` in `netlist/okalo_core.spice` and in the drawn core, where each row's tap ring goes to a `vdd` lane and the source-drain stripes of both rows run to the tuning resistor on the axis.
