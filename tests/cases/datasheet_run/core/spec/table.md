| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test core gain | at least 55 | 63.1 | dB | tt lp=0 | 63.1 | 63.5 | met |
