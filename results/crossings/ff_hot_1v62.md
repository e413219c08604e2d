| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 62.51 | dB | ff_hot_1v62 | 62.51 | 62.51 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 73.558 | degrees | ff_hot_1v62 | 73.558 | 73.558 | met on the schematic |
| common-mode feedback loop | at least 50 | 84.865 | degrees | ff_hot_1v62 | 84.865 | 84.865 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 3.699 | us | ff_hot_1v62 | 3.699 | 3.699 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 2.687 | ns | ff_hot_1v62 | 2.687 | 2.687 | met on the schematic |
| largest gap between the two phase families | at most 5 | 2.7148 | ns | ff_hot_1v62 | 2.7148 | 2.7148 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.521 | ns | ff_hot_1v62 | 1.521 | 1.521 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.54094 | ns | ff_hot_1v62 | 0.54094 | 0.54094 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d toggling just after clk rises | at most 0 | 0 |  | ff_hot_1v62 | 0 | 0 | met on the schematic |
| average supply current of the clock block | at most 60 | 5.8687 | uA | ff_hot_1v62 | 5.8687 | 5.8687 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 0.80343 | kohm | ff_hot_1v62 | 0.80343 | 0.80343 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.23926 | kohm | ff_hot_1v62 | 0.23926 | 0.23926 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 1.2625 | kohm | ff_hot_1v62 | 1.2625 | 1.2625 | met on the schematic |
