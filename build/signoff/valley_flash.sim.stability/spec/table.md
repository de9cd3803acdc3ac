| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest phase margin of the Gm-boost loops and the common-mode loop | at least 45 | 52.853 | deg | tt temp=125 | 52.853 | 52.903 | met on the schematic |
