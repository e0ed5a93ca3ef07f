| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output mean at 10 mA | at least 1.176, at most 1.224 |  | V |  |  |  | not measured |
| largest output deviation from 1.2 V at 20 mA, from reset | at most 2 | 0.15679 | % | typ | 0.15679 | 0.15679 | met on the schematic |
| largest output deviation from 1.2 V at 20 mA, from reset | at most 2 | 0.16012 | % | fast | 0.15679 | 0.16012 | met on the schematic |
| threshold at 100 C after a trim at -20 C, process and supply of the corner | at least 11, at most 19 | 21.55 | mV | typ sample 15 | 10.75 | 21.55 | missed on the schematic |
