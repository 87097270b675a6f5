| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a row of no configuration | at most 1 | 0.5 | mV | tt | 0.5 | 0.5 | met |
