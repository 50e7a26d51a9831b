| Bench | Corner | Run |
|---|---|---|
| sparam | tt | ran |
| sparam | ff_hot_lv | ran, a row missed |

| Bench | Corner | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|
| sparam | tt | S21 | at least 3 | 4.5 | dB | tt | 4.5 | 4.5 | met on the schematic |
| sparam | ff_hot_lv | S21 | at least 3 | -1.25 | dB | ff_hot_lv | -1.25 | -1.25 | missed on the schematic |
| sparam | tt | RMS phase error, stretch | at most 3.5 | 5.2 | deg | tt | 5.2 | 5.2 | missed on the schematic (stretch) |
