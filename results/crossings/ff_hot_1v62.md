| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 62.102 | dB | ff_hot_1v62 | 62.102 | 62.102 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 76.402 | degrees | ff_hot_1v62 | 76.402 | 76.402 | met on the schematic |
| common-mode feedback loop | at least 50 | 88.693 | degrees | ff_hot_1v62 | 88.693 | 88.693 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 0.999 | us | ff_hot_1v62 | 0.999 | 0.999 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 2.688 | ns | ff_hot_1v62 | 2.688 | 2.688 | met on the schematic |
| largest gap between the two phase families | at most 5 | 2.7149 | ns | ff_hot_1v62 | 2.7149 | 2.7149 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.52 | ns | ff_hot_1v62 | 1.52 | 1.52 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.54146 | ns | ff_hot_1v62 | 0.54146 | 0.54146 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d toggling just after clk rises | at most 0 | 0 |  | ff_hot_1v62 | 0 | 0 | met on the schematic |
| average supply current of the clock block | at most 60 | 5.8671 | uA | ff_hot_1v62 | 5.8671 | 5.8671 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 0.80756 | kohm | ff_hot_1v62 | 0.80756 | 0.80756 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.23911 | kohm | ff_hot_1v62 | 0.23911 | 0.23911 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 1.3277 | kohm | ff_hot_1v62 | 1.3277 | 1.3277 | met on the schematic |
