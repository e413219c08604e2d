| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst per-transfer differential charge error after a gain and offset fit over a 100-cycle run; full scale is Cs times 1.2 V | at most 0.1 | 0.0071525 | % of full scale | ss_cold cycles=32.0 | 0.0071525 | 0.0071525 | met on the schematic |
| each of 20 fixed-seed samples over 32 cycles | at most 0.15 | 0.010218 | % of full scale | ss_cold cycles=32.0 sample 2 | 0.0058799 | 0.010218 | met on the schematic |
| reported untrimmed, with no limit | no limit | 0.41752 | mV at the output per transfer | ss_cold cycles=32.0 sample 1 | -1.9393 | 1.3297 | measured on the schematic (stretch) |
| supply_current | at most 500 | 338.11 | uA | ss_cold cycles=32.0 | 338.11 | 338.11 | met on the schematic |
| fitted transfer gain against the capacitor ratio | at most 0.5 | 0.3354 | % | ss_cold cycles=32.0 | 0.3354 | 0.3354 | met on the schematic |
| fitted transfer gain against the capacitor ratio, every corner | at most 1 | 0.3354 | % | ss_cold cycles=32.0 | 0.3354 | 0.3354 | met on the schematic |
| largest differential output at the ends of phase 1 in the transfer run | at most 0.6 | 0.4994 | V | ss_cold cycles=32.0 | 0.4994 | 0.4994 | met on the schematic |
