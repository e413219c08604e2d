| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 1.8378 | kohm | ss_cold | 0.42168 | 1.8378 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.30664 | kohm | ss_hot | 0.14443 | 0.30664 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 4.5872 | kohm | ss_cold | 0.60017 | 4.5872 | met on the schematic |
