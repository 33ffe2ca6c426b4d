# Start-up mismatch

`make mc` runs the `startup` bench at ss_hot and ss_cold in low-power mode on 20 fixed-seed mismatch samples each, outside CI, where CI runs 4. Its generator (`scripts/corner_report.py mc`) writes this page from a finished run.

No run has finished yet. The one run so far (`make mc MC_FLAGS="--schematic" JOBS=4`, started at 2026-12-24 02:21 UTC on commit 0ef74bc, schematic netlists) shared the machine with the crossing runs and a CI run, and was stopped at 03:47 UTC to leave the machine to the sign-off runs. Its netlist still carried the buffer's deep n-well junction as the kit's diode, which was replaced afterwards (design failure note buffer-deep-nwell-diode). The samples that finished are listed below, read from each sample's `run.log` and `post.log`. The others were stopped before they finished, so they have no figures, and no sample printed a failure.

| Corner | Sample | `t90_ns` | `tail_release_error_pct` | `f_error_mhz` |
| --- | ---: | ---: | ---: | ---: |
| ss_hot | 3 | 83.94 | -0.052 | 1.589 |
| ss_hot | 4 | 80.84 | -0.034 | 1.489 |
| ss_cold | 3 | 102.53 | -0.025 | 0.811 |
| ss_cold | 4 | 87.27 | -0.038 | 0.785 |
| ss_cold | 5 | 103.58 | -0.035 | 0.802 |
| ss_cold | 6 | 87.17 | -0.029 | 0.783 |

Samples 1, 2 and 5 to 12 at ss_hot and 1, 2 and 7 to 14 at ss_cold were stopped before they finished, and samples 13 to 20 at ss_hot and 15 to 20 at ss_cold never started. The limits are 300 ns for `t90_ns` (the specification's start-up row), and plus or minus 2% and 2 MHz for the design's own rows `fast_settle` and `startup_frequency`. Every finished sample meets them.
