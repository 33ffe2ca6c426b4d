# Control logic

The control logic is not built yet. This page holds the rules that it must follow when it is, so that the oscillator and its benches can be checked against them. The logic runs from the 32 MHz reference clock and drives `en`, `mode`, `fs`, the bank code (`b2 b1 b0`) and the tuning voltage hold of `okalo_vco`.

## Fast-settle

`fs` is asserted for at least 150 ns after `en` rises and after every change of `mode`. After a mode change the trim runs again, because the amplitude and the tank's common mode move the frequency at a fixed code by more than the overlap between codes.

## Coarse trim

The trim is a binary search of the bank code with `vtune` held at the middle of its range. It counts the prescaler's divide-by-32 output, which is a clock of its own, and compares the count against the channel's target less one count.

The rules below come from the second review of the plan.

| Rule | Reason |
| --- | --- |
| After the search, the counts of the chosen code and its neighbour are compared, and the code nearer the target is kept. | A one-sided comparison can end one code away from the channel, where the varactor cannot reach it. |
| A trim starts whenever the channel target changes while `en` is high, and a trim that is running restarts. | A hop within a connection event keeps `en` and `mode` unchanged, and the old code may not reach the new channel. |
| The first count window opens no earlier than 300 ns after `en` rises, plus the settling time of the divider. | The oscillator may take up to 300 ns to reach 90% of its amplitude, and a short first count reads the frequency low. |

## Testbench

The logic's self-checking testbench must drive a behavioural oscillator that gives no output edges for 300 ns after enable, check that the channel lies inside the varactor range of the code that the trim keeps, and hop from 2.402 GHz to 2.480 GHz and back with `en` high.
