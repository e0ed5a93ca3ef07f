| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output mean at 10 mA | at least 1.176, at most 1.224 | V | not measured |
