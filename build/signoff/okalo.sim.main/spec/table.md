| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at the middle code and middle tuning voltage lies in the Bluetooth band (transistors, whole circuit) | at least 2.4, at most 2.4835 | 2.4456 | GHz | tt mode=1 | 2.4456 | 2.4456 | met on the schematic |
| the buffered output drives the prescaler's first divide-by-two stage, which runs at half the oscillator frequency (transistors, whole circuit) | at most 1 | 0.0022 | % | tt mode=0 | 0.0007 | 0.0022 | met on the schematic |
| small-signal negative conductance of the pairs over the tank's loss at code 7 (transistors) | at least 2 | 2.7995 | ratio | tt mode=0 | 2.7995 | 2.7995 | met on the schematic |
| common mode at the buffer output, which biases the prescaler latch's clock pair (transistors) | at least 0.6, at most 0.8 | 0.64121 | V | tt mode=0 | 0.64121 | 0.65081 | met on the schematic |
