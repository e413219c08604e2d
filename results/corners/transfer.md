| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst per-transfer differential charge error after a gain and offset fit over a 100-cycle run; full scale is Cs times 1.2 V | at most 0.1 | 0.013848 | % of full scale | ss_hot | 0.011457 | 0.013848 | met on the schematic |
| supply_current | at most 500 | 338.56 | uA | ff_hot | 320.15 | 338.56 | met on the schematic |
| fitted transfer gain against the capacitor ratio | at most 0.5 | 0.044729 | % | ff_hot | 0.019725 | 0.044729 | met on the schematic |
| fitted transfer gain against the capacitor ratio, every corner | at most 1 | 0.044729 | % | ff_hot | 0.019725 | 0.044729 | met on the schematic |
| largest differential output at the ends of phase 1 in the transfer run | at most 0.6 | 0.54947 | V | ff_hot | 0.53175 | 0.54947 | met on the schematic |
