# Varactor C-V not monotonic at ss_cold and ff_cold

## Symptom

The `varactor_cv` bench printed `cv_monotonic` = 0 at ss_cold and ff_cold, against the design's own row `varactor_monotonic` (1 where the capacitance never falls over 0.2 to 1.4 V). At ss_cold the small-signal capacitance falls by 1.6 fF, about 1% of its 154 fF span, between 0.2 and 0.3 V; at ff_cold by less than 0.01 fF. tt and ss_hot are monotonic. The CI run of 2026-12-23 at 22:58 UTC gave the same flags.

## Cause

The varactor gates sit at `vss` through the coupling capacitors, and source, drain and n-well follow `vtune`. A MOS capacitance falls through depletion before it rises with inversion, and at the cold corners the threshold moves that minimum just above `vtune` = 0.2 V.

## Attempts

1. Varactor lengths from 0.15 to 2 um. All dipped at ss_cold. At L = 0.15 um the overlap capacitance fills most of the dip, so 0.15 um is kept.
2. Finger widths from 0.42 to 7 um. All dipped at ss_cold.

The figures of each step were not kept; only the outcome above was recorded.

## Status

Unmet, listed in `signoff/pending` with its best figure. Moving the minimum below 0.2 V needs a gate bias below `vss`, which the macro has no supply for. With a 1 V peak differential swing the large-signal capacitance rises from 0.2 V at both corners (see the tank notes), and the band and overlap rows, which run the whole oscillator, were met at every corner in the same CI run.
