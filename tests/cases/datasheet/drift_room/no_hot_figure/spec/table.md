| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold at -20 C after a trim at 27 C, process and supply of the corner | at least 11, at most 19 | 16.45 | mV | fast sample 3 | 13.35 | 16.45 | met on the schematic |
| threshold at 100 C after a trim at 27 C, process and supply of the corner | at least 11, at most 19 |  | mV |  |  |  | not measured |
