| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuned centre error from 2.00 MHz at the locked codes | at most 4 | 13.71 | % | ss_cold | 0.7101 | 13.71 | missed |
| Image rejection at the locked code, fixed-seed mismatch | at least 22 | 30.39 | dB | tt sample 1 | 30.39 | 33.1 | met |
| Supply power, loop clocked, logic on transistors | at most 400 | 302.7 | uW | tt | 302.7 | 302.7 | met |
| Windows to lock from one code off, logic in d_cosim | at most 3 | 2 | windows | tt | 1 | 2 | met on the schematic |
| Windows from reset to lock, real-number model | at most 100 |  | windows |  |  |  | not measured |
| HD3 for a 100 mVpp differential tone at 2 MHz (stretch) | at most -40 | -35.28 | dBc | ff_hot | -40.34 | -35.28 | missed (stretch) |
| Whole circuit, tuned: -2 MHz tone below the +2 MHz tone | at least 22 | 35.23 | dB | tt | 35.23 | 35.23 | met |
| Whole circuit, tuned: -2 MHz tone below the +2 MHz tone | at least 22 | 34.64 | dB | ss_cold | 34.64 | 35.23 | met |
| Width between the -3 dB edges of the tuned passband, 1.06 MHz within 10% | at least 0.954, at most 1.166 | 1.26 | MHz | ss_cold | 0.95 | 1.26 | missed |
