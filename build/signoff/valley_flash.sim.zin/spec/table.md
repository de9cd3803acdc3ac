| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| summing-node impedance, largest up to 100 MHz on either node | at most 100 | 80.82 | ohm | tt temp=125 | 46.942 | 80.82 | met on the schematic |
| zin_stretch | at most 50 | 80.82 | ohm | tt temp=125 | 46.942 | 80.82 | missed on the schematic (stretch) |
