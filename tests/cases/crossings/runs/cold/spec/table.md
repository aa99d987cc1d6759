| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sink output resistance at 0.6 V | at least 5 |  | MOhm |  |  |  | not measured |
| Sink output resistance at 0.6 V, stretch | at least 20 |  | MOhm |  |  |  | not measured (stretch) |
| Sink current within its 0.6 V value from 0.35 to 1.0 V | at most 2 |  | % |  |  |  | not measured |
| Regulating-loop phase margin with the CML tail load | at least 50 | 42.5 | deg | cold | 42.5 | 87.172 | missed on the schematic |
