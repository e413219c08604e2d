| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop, worse of the transfer and hold switch states | at least 60 | 72.569 | degrees | ff_hot | 72.569 | 75.639 | met on the schematic |
| common-mode feedback loop | at least 50 | 80.504 | degrees | ss_cold | 80.504 | 84.691 | met on the schematic |
