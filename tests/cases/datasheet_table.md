| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached by some band | at most 3.12 | 3.05 | GHz | ss_cold | 2.9 | 3.05 | met |
| static phase error before trim, with mismatch | at most 40 | 32.5 | ps | ss_hot sample 2 | 8.25 | 32.5 | met on the schematic |
| least amp code whose differential peak reaches 1.0 V | at most 15 | 16 |  | ss_cold | 2 | 16 | missed |
| stretch: static phase error before trim | at most 20 | 32.5 | ps | ss_hot sample 2 | 8.25 | 32.5 | missed on the schematic (stretch) |
| worst setup slack at the slow standard-cell corner | at least 0 |  | ns |  |  |  | not measured |
