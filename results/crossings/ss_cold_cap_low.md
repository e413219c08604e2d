| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 67.223 | dB | ss_cold_cap_low | 67.223 | 67.223 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 76.142 | degrees | ss_cold_cap_low | 76.142 | 76.142 | met on the schematic |
| common-mode feedback loop | at least 50 | 86.025 | degrees | ss_cold_cap_low | 86.025 | 86.025 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 3.599 | us | ss_cold_cap_low | 3.599 | 3.599 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 3.5615 | ns | ss_cold_cap_low | 3.5615 | 3.5615 | met on the schematic |
| largest gap between the two phase families | at most 5 | 3.621 | ns | ss_cold_cap_low | 3.621 | 3.621 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.911 | ns | ss_cold_cap_low | 1.911 | 1.911 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.74531 | ns | ss_cold_cap_low | 0.74531 | 0.74531 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d changing just after clk rises and then at most 3 ns before clk falls, and phase-2 lines that move in reset | at most 0 | 0 |  | ss_cold_cap_low | 0 | 0 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 1.8378 | kohm | ss_cold_cap_low | 1.8378 | 1.8378 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.2836 | kohm | ss_cold_cap_low | 0.2836 | 0.2836 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 4.5872 | kohm | ss_cold_cap_low | 4.5872 | 4.5872 | met on the schematic |
| differential output at the end of the phase 1 in which reset is released, before the first transfer | at most 1 | 0.22818 | mV | ss_cold_cap_low | 0.22818 | 0.22818 | met on the schematic |
