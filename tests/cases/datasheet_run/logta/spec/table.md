| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test gain | at least 55 | 62.22 | dB | ff_hot lp=1 | 62.22 | 70 | met on the schematic |
| test settling | at most 400 | 427 | ns | ss_hot | 314.2 | 427 | missed on the schematic |
| test power | at most 0.36 | 0.25165 | mW | tt | 0.25165 | 0.25165 | met on the schematic |
| test power with LP low | no limit | 0.35699 | mW | tt | 0.35699 | 0.35699 | measured on the schematic (stretch) |
| test model | at most 15 |  | % |  |  |  | not measured |
| test hand-over | at most 10 | 23.217 | mV | ss_hot | 3.894 | 23.217 | missed on the schematic |
| test hysteresis | at least 10, at most 16 | 10.42 | mV | ff_hot | 10.42 | 11.14 | met on the schematic |
| test target mismatch | at least -20, at most 20 | -18.399 | mV | tt, 3sigma of 30 samples | -18.399 | 16.943 | met on the schematic |
| test feedback phase margin | at least 60 | 68.53 | deg | ff_hot | 68.53 | 74.81 | met on the schematic |
