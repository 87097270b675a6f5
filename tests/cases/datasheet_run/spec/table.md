| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst settled \|Vsens - Vref\| | at most 0.5 | 0.081 | mV | ss_hot | 0.052 | 0.081 | met on the schematic |
| loop phase margin | at least 55 | 103.7 | deg | ss_hot rsens=1000.0 | 103.7 | 109.5 | met on the schematic |
| offset left after calibration, each seed | at most 150 | 160.8 | uV | ss_hot sample 1 | 20.1 | 160.8 | missed on the schematic |
| supply current less the sensor's | at most 60 |  | uA |  |  |  | not measured |
