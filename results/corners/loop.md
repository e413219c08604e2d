| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop, worse of the transfer and hold switch states | at least 60 | 75.652 | degrees | ff_hot | 75.652 | 77.659 | met on the schematic |
| common-mode feedback loop | at least 50 | 82.924 | degrees | ss_cold | 82.924 | 88.721 | met on the schematic |
