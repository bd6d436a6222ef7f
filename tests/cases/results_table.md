| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-frequency corner of the pseudo-resistor bias network at 70 C | no limit | 2.8554 | Hz | tt temp=70.0 | 2.8554 | 2.8554 | measured on the schematic (stretch) |
| Least well-to-source margin of the ten input-pair wells at 70 C, with the n-well-to-substrate diodes in the decks (R5; second review, case 1) | at least 100 | 315.71 | mV | tt temp=70.0 vdd=1.62 | 315.71 | 316.5 | met on the schematic |
| Least DC input weight of a well at 70 C: the share of its DC conductance that leads to its inputs, 0.9 when the bulk pseudo-resistors carry ten times the leakage as planned (R5) | at least 0.9 | 1.0002 |  | tt temp=70.0 vdd=1.62 | 1.0002 | 1.0002 | met on the schematic |
| Highest high-pass corner of the ten summing-gate networks at 70 C (R6) | at most 0.1 | 0.30586 | Hz | tt temp=70.0 | 0.30586 | 0.30586 | missed on the schematic |
| Highest high-pass corner of the ten bulk networks at 70 C (R6) | at most 0.4 | 2.8554 | Hz | tt temp=70.0 | 2.8554 | 2.8554 | missed on the schematic |
