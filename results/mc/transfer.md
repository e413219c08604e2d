| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst per-transfer differential charge error after a gain and offset fit over a 100-cycle run; full scale is Cs times 1.2 V | at most 0.1 | 0.0060654 | % of full scale | ss_cold cycles=32.0 | 0.0060654 | 0.0060654 | met on the schematic |
| each of 20 fixed-seed samples over 32 cycles | at most 0.15 | 0.0080366 | % of full scale | ss_cold cycles=32.0 sample 17 | 0.0052568 | 0.0080366 | met on the schematic |
| reported untrimmed, with no limit | no limit | -1.479 | mV at the output per transfer | ss_cold cycles=32.0 sample 1 | -2.2963 | 2.0201 | measured on the schematic (stretch) |
| supply_current | at most 500 | 330.08 | uA | ss_cold cycles=32.0 | 330.08 | 330.08 | met on the schematic |
| fitted transfer gain against the capacitor ratio | at most 0.5 | 0.025692 | % | ss_cold cycles=32.0 | 0.025692 | 0.025692 | met on the schematic |
| fitted transfer gain against the capacitor ratio, every corner | at most 1 | 0.025692 | % | ss_cold cycles=32.0 | 0.025692 | 0.025692 | met on the schematic |
| largest differential output at the ends of phase 1 in the transfer run | at most 0.6 | 0.44955 | V | ss_cold cycles=32.0 | 0.44955 | 0.44955 | met on the schematic |
