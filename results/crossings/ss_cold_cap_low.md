| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 67.354 | dB | ss_cold_cap_low | 67.354 | 67.354 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 76.137 | degrees | ss_cold_cap_low | 76.137 | 76.137 | met on the schematic |
| common-mode feedback loop | at least 50 | 86.042 | degrees | ss_cold_cap_low | 86.042 | 86.042 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 3.699 | us | ss_cold_cap_low | 3.699 | 3.699 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 3.3233 | ns | ss_cold_cap_low | 3.3233 | 3.3233 | met on the schematic |
| largest gap between the two phase families | at most 5 | 3.3588 | ns | ss_cold_cap_low | 3.3588 | 3.3588 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.7757 | ns | ss_cold_cap_low | 1.7757 | 1.7757 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.63021 | ns | ss_cold_cap_low | 0.63021 | 0.63021 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d toggling just after clk rises | at most 0 | 0 |  | ss_cold_cap_low | 0 | 0 | met on the schematic |
| average supply current of the clock block | at most 60 | 4.4555 | uA | ss_cold_cap_low | 4.4555 | 4.4555 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 1.8378 | kohm | ss_cold_cap_low | 1.8378 | 1.8378 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.2836 | kohm | ss_cold_cap_low | 0.2836 | 0.2836 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 4.5872 | kohm | ss_cold_cap_low | 4.5872 | 4.5872 | met on the schematic |
