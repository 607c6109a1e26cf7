| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak offset over the last 10 cycles | at most 30 | 3.1 | ps | tt | 3.1 | 3.1 | judged later |
| peak-to-peak offset over the last 10 cycles | at most 30 | 3.1 | ps | tt | 3.1 | 3.1 | met on the schematic |
| 32-cycle monitor count less 4N | at least -1, at most 1 |  | counts |  |  |  | not measured |
| largest distance of the transistor cycles from the model | at most 30 | 12.5 | ps | tt | 12.5 | 12.5 | met on the schematic |
