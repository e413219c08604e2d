| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 62.921 | dB | ss_hot | 62.921 | 67.598 | met on the schematic |
