| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time to 90% amplitude | at most 300 |  | ns |  |  |  | not measured |
| tail error at release | at least -2, at most 2 | 1.8 | % | hot mode=0.0 sample 3 | -0.4 | 1.8 | met on the schematic |
