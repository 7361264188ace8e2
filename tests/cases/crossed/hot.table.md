| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier phase margin as a follower into 2 pF | at least 55 | 60.8 | deg | hot | 60.8 | 62.6 | met on the schematic |
