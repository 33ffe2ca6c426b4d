# Divided-clock counter left unknown by the bench's reset

## Symptom

In an early run of the logic bench in Icarus (2026-12-24, before the bench was first committed) the first window closed with an unknown count 8.7 us into the run, and every output was x from then on.

## Cause

The bench declared `rst_n` with the value 0, which raises no falling edge in simulation. The reference-clock side was still reset, through its reset flip-flops on the first clock edge, but `div_clk` does not run while the oscillator is off, so the divided-clock counter and its own reset flip-flops were never cleared. The Gray count was unknown when the oscillator started, and the unknown reached `code` through the first window.

## Fix

Both benches now start with `rst_n` high and pull it low after 1 ns. Note that the divided-clock domain is only ever reset by the falling edge of `rst_n`, so a gate-level bench must assert reset with an edge too. The reset test also asserts `rst_n` again inside a trim and finds no unknown output.
