| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top band of the test ring | at least 750 | 769.19 | MHz | tt | 769.19 | 769.19 | met on the schematic |
