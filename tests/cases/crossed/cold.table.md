| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier phase margin as a follower into 2 pF | at least 55 | 73.7 | deg | cold | 73.7 | 74.4 | met on the schematic |
