| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 66.998 | dB | ff_cold | 66.998 | 66.998 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 75.22 | degrees | ff_cold | 75.22 | 75.22 | met on the schematic |
| common-mode feedback loop | at least 50 | 88.47 | degrees | ff_cold | 88.47 | 88.47 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 0.899 | us | ff_cold | 0.899 | 0.899 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 1.6815 | ns | ff_cold | 1.6815 | 1.6815 | met on the schematic |
| largest gap between the two phase families | at most 5 | 1.7318 | ns | ff_cold | 1.7318 | 1.7318 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 0.9145 | ns | ff_cold | 0.9145 | 0.9145 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.41455 | ns | ff_cold | 0.41455 | 0.41455 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d changing just after clk rises and then at most 3 ns before clk falls, and phase-2 lines that move in reset | at most 0 | 0 |  | ff_cold | 0 | 0 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 0.40568 | kohm | ff_cold | 0.40568 | 0.40568 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.13931 | kohm | ff_cold | 0.13931 | 0.13931 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 0.49978 | kohm | ff_cold | 0.49978 | 0.49978 | met on the schematic |
| differential output at the end of the phase 1 in which reset is released, before the first transfer | at most 1 | 0.24011 | mV | ff_cold | 0.24011 | 0.24011 | met on the schematic |
