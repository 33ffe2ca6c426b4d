| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency in the band | at least 2.4, at most 2.4835 | 2.5106 | GHz | cross mode=0.0 | 2.5106 | 2.5106 | missed on the schematic |
| model against transistors | at most 1 |  | % |  |  |  | not measured |
| output common mode | at least 0.6, at most 0.8 | 0.71 | V | cross mode=0.0 | 0.71 | 0.71 | met on the schematic |
