| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst per-transfer differential charge error after a gain and offset fit over a 100-cycle run; full scale is Cs times 1.2 V | at most 0.1 | 0.0075999 | % of full scale | ss_cold cycles=32.0 | 0.0075999 | 0.0075999 | met on the schematic |
| each of 20 fixed-seed samples over 32 cycles | at most 0.15 | 0.01225 | % of full scale | ss_cold cycles=32.0 sample 5 | 0.0064829 | 0.01225 | met on the schematic |
| reported untrimmed, with no limit | no limit | -0.37181 | mV at the output per transfer | ss_cold cycles=32.0 sample 1 | -1.1751 | 1.5353 | measured on the schematic (stretch) |
| supply_current | at most 500 | 320.24 | uA | ss_cold cycles=32.0 | 320.24 | 320.24 | met on the schematic |
| fitted transfer gain against the capacitor ratio | at most 0.5 | 0.019068 | % | ss_cold cycles=32.0 | 0.019068 | 0.019068 | met on the schematic |
| fitted transfer gain against the capacitor ratio, every corner | at most 1 | 0.019068 | % | ss_cold cycles=32.0 | 0.019068 | 0.019068 | met on the schematic |
| largest differential output at the ends of phase 1 in the transfer run | at most 0.6 | 0.48179 | V | ss_cold cycles=32.0 | 0.48179 | 0.48179 | met on the schematic |
