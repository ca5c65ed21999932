| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuned centre error from 2.00 MHz at the locked codes | at most 4 | 0.7101 | % | tt | 0.7101 | 0.7101 | met on the schematic |
| Width between the -3 dB edges of the tuned passband, 1.06 MHz within 10% | at least 0.954, at most 1.166 | 1.089 | MHz | tt | 1.089 | 1.089 | met on the schematic |
| Image rejection at the locked code, typical (stretch) | at least 33 | 34.94 | dB | tt | 34.94 | 34.94 | met on the schematic (stretch) |
