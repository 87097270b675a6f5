| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin | at least 55 | 103.7 | deg | ss_hot rsens=1000.0 | 103.7 | met |
