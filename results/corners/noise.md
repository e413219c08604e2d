| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred differential noise per sample, an estimate from .noise plus kT/C | at most 180 | 220.76 | uVrms | ff_hot | 165.74 | 220.76 | missed on the schematic (stretch) |
| a 100 ohm resistor on 1 pF at 85 C through the noise bench's own band and integration, against kT/C | at most 2 | 0.5356 | % | tt | 0.5356 | 0.5356 | met on the schematic |
