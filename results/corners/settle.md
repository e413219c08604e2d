| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling to 0.05 % of a 0.6 V differential output step, from the transfer-phase edge, both directions | at most 80 | 68.917 | ns | ss_hot | 48.366 | 68.917 | met on the schematic |
