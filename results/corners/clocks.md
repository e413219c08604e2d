| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 1.844 | ns | ff_hot | 1.844 | 3.38 | met on the schematic |
| largest gap between the two phase families | at most 5 | 3.44 | ns | ss_hot | 1.8783 | 3.44 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.038 | ns | ff_hot | 1.038 | 1.8579 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.66882 | ns | ss_hot | 0.40944 | 0.66882 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d toggling just after clk rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| average supply current of the clock block | at most 60 | 8.4169 | uA | ff_hot | 4.4555 | 8.4169 | met on the schematic |
