| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak offset over the last 10 cycles | at most 30 | 3.1 | ps | tt | 3.1 | 3.1 | met on the schematic |
| peak-to-peak offset over the last 10 cycles | at most 30 | 3.1 | ps | tt | 3.1 | 3.1 | met on the schematic |
| 32-cycle monitor count less 4N | at least -1, at most 1 |  | counts |  |  |  | not measured |
| largest distance of the transistor cycles from the model | at most 30 | 325 | ps | tt | 325 | 325 | missed on the schematic |
