| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 64.356 | dB | ff_hot_cap_high | 64.356 | 64.356 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 76.566 | degrees | ff_hot_cap_high | 76.566 | 76.566 | met on the schematic |
| common-mode feedback loop | at least 50 | 87.013 | degrees | ff_hot_cap_high | 87.013 | 87.013 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 0.899 | us | ff_hot_cap_high | 0.899 | 0.899 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 1.881 | ns | ff_hot_cap_high | 1.881 | 1.881 | met on the schematic |
| largest gap between the two phase families | at most 5 | 1.9476 | ns | ff_hot_cap_high | 1.9476 | 1.9476 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 0.999 | ns | ff_hot_cap_high | 0.999 | 0.999 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.46986 | ns | ff_hot_cap_high | 0.46986 | 0.46986 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d changing just after clk rises and then at most 3 ns before clk falls, and phase-2 lines that move in reset | at most 0 | 0 |  | ff_hot_cap_high | 0 | 0 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 0.42168 | kohm | ff_hot_cap_high | 0.42168 | 0.42168 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.14443 | kohm | ff_hot_cap_high | 0.14443 | 0.14443 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 0.60017 | kohm | ff_hot_cap_high | 0.60017 | 0.60017 | met on the schematic |
| differential output at the end of the phase 1 in which reset is released, before the first transfer | at most 1 | 0.12509 | mV | ff_hot_cap_high | 0.12509 | 0.12509 | met on the schematic |
