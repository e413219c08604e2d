| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental OTA DC gain across a 1.2 Vpp differential output | at least 60 | 67.803 | dB | ss_cold | 67.803 | 67.803 | met on the schematic |
| differential loop, worse of the transfer and hold switch states | at least 60 | 74.774 | degrees | ss_cold | 74.774 | 74.774 | met on the schematic |
| common-mode feedback loop | at least 50 | 80.504 | degrees | ss_cold | 80.504 | 80.504 | met on the schematic |
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 3.399 | us | ss_cold | 3.399 | 3.399 | met on the schematic |
| least gap between the two phase families at 50 % of vdd on the switch gates | at least 1 | 3.322 | ns | ss_cold | 3.322 | 3.322 | met on the schematic |
| largest gap between the two phase families | at most 5 | 3.359 | ns | ss_cold | 3.359 | 3.359 | met on the schematic |
| least lead of an advanced phase's fall over its family's other lines | at least 0.5 | 1.7764 | ns | ss_cold | 1.7764 | 1.7764 | met on the schematic |
| slowest 10 to 90 % edge on a switch gate line | at most 1 | 0.63007 | ns | ss_cold | 0.63007 | 0.63007 | met on the schematic |
| phase-2 intervals whose reference lines miss the bit or glitch, with d toggling just after clk rises | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| average supply current of the clock block | at most 60 | 4.4573 | uA | ss_cold | 4.4573 | 4.4573 | met on the schematic |
| largest input transfer-gate resistance over 0.6 to 1.2 V | at most 2 | 1.783 | kohm | ss_cold | 1.783 | 1.783 | met on the schematic |
| reference transfer-gate resistance at its own reference level | at most 1 | 0.28218 | kohm | ss_cold | 0.28218 | 0.28218 | met on the schematic |
| output reset gate resistance at vcmo | at most 5 | 4.1197 | kohm | ss_cold | 4.1197 | 4.1197 | met on the schematic |
