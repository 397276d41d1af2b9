| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the DCIA offset loop | at least 55 | 56.759 | deg | ff_1v98_85c | 56.759 | 60.879 | met on the schematic |
