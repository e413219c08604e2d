| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred differential noise per sample, an estimate from .noise plus kT/C | at most 180 | 671.59 | uVrms | ff_hot | 518.63 | 671.59 | missed on the schematic (stretch) |
