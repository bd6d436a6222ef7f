| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-frequency corner of the pseudo-resistor bias network at 70 C | no limit | 2.8554 | Hz | tt temp=70.0 | 2.8554 | 2.8554 | measured on the schematic (stretch) |
| Highest high-pass corner of the ten bulk networks at 70 C (R6) | at most 0.4 | 2.8554 |
