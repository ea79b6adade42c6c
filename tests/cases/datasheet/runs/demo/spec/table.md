| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output voltage within 0.5% at every corner | at least 2.4835, at most 2.5085 | 2.495 | V | slow iload=50u | 2.495 | 2.4972 | met on the schematic |
| model crossover error | at most 20 |  | % |  |  |  | not measured |
| peak after a step | at most 125 | 450 | mV | tt | 100 | 450 | missed on the schematic (stretch) |
| output noise density at 1 kHz | at most 300 |  | nV/sqrt(Hz) |  |  |  | not measured |
