| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst per-transfer differential charge error after a gain and offset fit over a 100-cycle run; full scale is Cs times 1.2 V | at most 0.1 | 0.014784 | % of full scale | ss_hot | 0.010333 | 0.014784 | met on the schematic |
| supply_current | at most 500 | 349.83 | uA | ff_hot | 329.96 | 349.83 | met on the schematic |
| fitted transfer gain against the capacitor ratio | at most 0.5 | 0.051635 | % | ff_hot | 0.026603 | 0.051635 | met on the schematic |
| fitted transfer gain against the capacitor ratio, every corner | at most 1 | 0.051635 | % | ff_hot | 0.026603 | 0.051635 | met on the schematic |
| largest differential output at the ends of phase 1 in the transfer run | at most 0.6 | 0.54926 | V | ss_cold | 0.54893 | 0.54926 | met on the schematic |
