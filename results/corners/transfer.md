| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst per-transfer differential charge error after a gain and offset fit over a 100-cycle run; full scale is Cs times 1.2 V | at most 0.1 | 0.01603 | % of full scale | ss_hot | 0.010352 | 0.01603 | met on the schematic |
| supply_current | at most 500 | 358.07 | uA | ff_hot | 338.08 | 358.07 | met on the schematic |
| fitted transfer gain against the capacitor ratio | at most 0.5 | 0.44862 | % | ff_hot | 0.33467 | 0.44862 | met on the schematic |
| fitted transfer gain against the capacitor ratio, every corner | at most 1 | 0.44862 | % | ff_hot | 0.33467 | 0.44862 | met on the schematic |
| largest differential output at the ends of phase 1 in the transfer run | at most 0.6 | 0.54686 | V | ss_cold | 0.52748 | 0.54686 | met on the schematic |
