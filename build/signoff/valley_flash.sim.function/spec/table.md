| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong codes on a staircase through every code centre and past both ends of full scale | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| the same staircase at every corner | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
