| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuned centre error from 2.00 MHz at the locked codes | at most 4 | 13.71 | % | ss_cold | 13.71 | 13.71 | missed on the schematic |
| Width between the -3 dB edges of the tuned passband, 1.06 MHz within 10% | at least 0.954, at most 1.166 | 1.26 | MHz | ss_cold | 1.26 | 1.26 | missed on the schematic |
| Image rejection at the locked code, typical (stretch) | at least 33 | 32.5 | dB | ss_cold | 32.5 | 32.5 | missed on the schematic (stretch) |
