| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Top-plate error half a clock period after an MSB step (transistors) | at most 0.25 | 0.1 | LSB | tt | 0.1 | 0.1 | met on the schematic |
