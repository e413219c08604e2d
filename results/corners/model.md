| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst difference between model and transistor output increments over 100 cycles | at most 0.05 | 0.0089987 | % of full scale | ff_hot | 0.0037603 | 0.0089987 | met on the schematic |
| second-order modulator built on the model | at least 70 | 80.564 | dB | tt | 80.564 | 82.952 | met on the schematic (stretch) |
| largest differential output of the transistor run that the model replays (0.9 FS tone of one period in 100 cycles) | at most 0.6 | 0.36136 | V | ss_hot | 0.36004 | 0.36136 | met on the schematic |
