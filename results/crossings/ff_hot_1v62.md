| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 62.069 | dB | ff_hot_1v62 | 62.069 | 62.069 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 76.408 | degrees | ff_hot_1v62 | 76.408 | 76.408 | met on the schematic |
| common-mode feedback loop | at least 50 | 88.686 | degrees | ff_hot_1v62 | 88.686 | 88.686 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 0.999 | us | ff_hot_1v62 | 0.999 | 0.999 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 2.7583 | ns | ff_hot_1v62 | 2.7583 | 2.7583 | met on the schematic |
| largest gap between the two phase families | at most 5 | 2.8266 | ns | ff_hot_1v62 | 2.8266 | 2.8266 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.464 | ns | ff_hot_1v62 | 1.464 | 1.464 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.61094 | ns | ff_hot_1v62 | 0.61094 | 0.61094 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d changing just after clk rises and then at most 3 ns before clk falls, and phase-2 lines that move in reset | at most 0 | 0 |  | ff_hot_1v62 | 0 | 0 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 0.80756 | kohm | ff_hot_1v62 | 0.80756 | 0.80756 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.23911 | kohm | ff_hot_1v62 | 0.23911 | 0.23911 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 1.3277 | kohm | ff_hot_1v62 | 1.3277 | 1.3277 | met on the schematic |
| differential output at the end of the phase 1 in which reset is released, before the first transfer | at most 1 | 0.05669 | mV | ff_hot_1v62 | 0.05669 | 0.05669 | met on the schematic |
