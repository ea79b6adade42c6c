| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output noise density at 1 kHz | at most 300 | 239.9 | nV/sqrt(Hz) | fast iload=5m | 206.5 | 239.9 | met on the schematic |
