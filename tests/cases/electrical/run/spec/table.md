| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 100 nA | at least 0.8, at most 1.2 | 0.91234 |  | ff_hot | 0.91234 | 1.0712 | met on the schematic |
| supply current at 1 uA | at most 120 | 112.789 | uA | tt | 112.789 | 112.789 | met on the schematic |
| copy mismatch at 3 sigma | at least -3, at most 3 | 2.011251 | % | tt | 2.011251 | 2.011251 | met on the schematic |
| model error at 20 pA | at least -10, at most 10 |  | % |  |  |  | not measured (stretch) |
| 3 and 10 uA read MAX | at least 1 | 0 |  | tt bright=10u | 0 | 1 | missed |
| lower trip point | at least -2, at most 2 | 2.5 | mV | ff_hot | -1.25 | 2.5 | missed |
