| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 3.499 | us | ss_cold | 0.899 | 3.499 | met on the schematic |
| differential output at the end of the phase 1 in which reset is released, before the first transfer | at most 1 | 0.18259 | mV | tt | 0.13162 | 0.18259 | met on the schematic |
