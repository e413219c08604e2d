| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 1.881 | ns | ff_hot | 1.881 | 3.591 | met on the schematic |
| largest gap between the two phase families | at most 5 | 3.701 | ns | ss_hot | 1.9476 | 3.701 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 0.996 | ns | ff_hot | 0.996 | 1.9691 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.79404 | ns | ss_hot | 0.46986 | 0.79404 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d changing just after clk rises and then at most 3 ns before clk falls, and phase-2 lines that move in reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
