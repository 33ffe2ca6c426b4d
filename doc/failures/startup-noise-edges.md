# Start-up bench stopped at the enable edge

## Symptom

Once the core carried its settle taps and the current-sense source, the first transient of the `startup` bench stopped at 10 ns with `Timestep too small; time = 1e-08 ... trouble with node "vfs#branch"`, in some mismatch samples and not in others (`signoff sim` of `startup` at tt, ss_cold and ss_hot, low-power, 2 samples each, 2026-12-24). The same run without the noise source, or without the sense source, finished.

## Cause

The tank noise came from a B source driven by a `trrandom` voltage in 10 ps steps starting at 0 s, so a step of the random sequence fell exactly on each edge of `en` and `fs` (10 ns, 10.1 ns, 160 ns). At such a coincidence the solver failed to converge at the breakpoint. The transient also started from the enabled operating point, because `en` had a DC value of `vdd` for the noise analysis, and switched the macro off at t = 0.

## Fix

The noise is a current source with `trrandom` whose steps are offset by 2.5 ps, so they never meet an edge, and its amplitude is the parameter that the noise analysis sets. The DC value of `en` is a parameter too, so the noise analysis still sees the enabled state while the first transient starts from the disabled one. The same samples then ran at every start-up corner.
