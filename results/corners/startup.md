| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from the start of a 1 us supply ramp, with the integrator reset released by 3.1 us, until the output common mode stays within 10 mV of vcmo | at most 5 | 3.699 | us | ss_hot | 0.899 | 3.699 | met on the schematic |
