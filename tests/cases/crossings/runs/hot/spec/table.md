| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sink output resistance at 0.6 V | at least 5 | 18.699 | MOhm | hot | 18.699 | 18.699 | met on the schematic |
| Sink output resistance at 0.6 V, stretch | at least 20 | 18.699 | MOhm | hot | 18.699 | 18.699 | missed on the schematic (stretch) |
| Sink current within its 0.6 V value from 0.35 to 1.0 V | at most 2 | 0.25311 | % | hot | 0.25311 | 0.25311 | met on the schematic |
| Regulating-loop phase margin with the CML tail load | at least 50 | 88.587 | deg | hot | 88.587 | 100.89 | met on the schematic |
