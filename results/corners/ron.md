| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 1.783 | kohm | ss_cold | 0.42413 | 1.783 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.30522 | kohm | ss_hot | 0.1453 | 0.30522 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 4.1197 | kohm | ss_cold | 0.58708 | 4.1197 | met on the schematic |
