# Channel changes that start no trim

## Symptom

The first full run of the logic bench in Icarus (`vvp` on the bench with the eight corner tables, 2026-12-24, before the bench was first committed) reported "a channel change did not start a trim" 20 times in each table, 160 failures in all. Only 29 trims reached `ready` in each table where 49 had been expected.

## Cause

One count of the 8 us window is 4 MHz of oscillator frequency, while the channels are 2 MHz apart. Two neighbouring channels therefore round to the same target (2.402 and 2.404 GHz both give 601), and the logic rightly starts no trim when `target` does not change. The bench expected a trim on every channel change.

## Fix

The bench expects a trim only when the target changes. When a channel change keeps the target, it checks at once that the code already kept reaches the new channel, so every channel is still checked against a varactor range (400 checks in the run of 17:24 UTC).
