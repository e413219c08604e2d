| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop, worse of the transfer and hold switch states | at least 60 | 75.647 | degrees | ff_hot | 75.647 | 77.654 | met on the schematic |
| common-mode feedback loop | at least 50 | 82.939 | degrees | ss_cold | 82.939 | 88.727 | met on the schematic |
