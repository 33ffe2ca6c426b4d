| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at the middle code and middle tuning voltage lies in the Bluetooth band (transistors, whole circuit) | at least 2.4, at most 2.4835 |  | GHz |  |  |  | not measured |
| the buffered output drives the prescaler's first divide-by-two stage, which runs at half the oscillator frequency (transistors, whole circuit) | at most 1 |  | % |  |  |  | not measured |
