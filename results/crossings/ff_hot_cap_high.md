| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 64.378 | dB | ff_hot_cap_high | 64.378 | 64.378 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 76.561 | degrees | ff_hot_cap_high | 76.561 | 76.561 | met on the schematic |
| common-mode feedback loop | at least 50 | 87.019 | degrees | ff_hot_cap_high | 87.019 | 87.019 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 0.899 | us | ff_hot_cap_high | 0.899 | 0.899 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 1.844 | ns | ff_hot_cap_high | 1.844 | 1.844 | met on the schematic |
| largest gap between the two phase families | at most 5 | 1.8783 | ns | ff_hot_cap_high | 1.8783 | 1.8783 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.038 | ns | ff_hot_cap_high | 1.038 | 1.038 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.40944 | ns | ff_hot_cap_high | 0.40944 | 0.40944 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d toggling just after clk rises | at most 0 | 0 |  | ff_hot_cap_high | 0 | 0 | met on the schematic |
| average supply current of the clock block | at most 60 | 8.4169 | uA | ff_hot_cap_high | 8.4169 | 8.4169 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 0.42168 | kohm | ff_hot_cap_high | 0.42168 | 0.42168 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.14443 | kohm | ff_hot_cap_high | 0.14443 | 0.14443 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 0.60017 | kohm | ff_hot_cap_high | 0.60017 | 0.60017 | met on the schematic |
