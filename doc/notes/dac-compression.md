# DAC law compressed by the tail's drain voltage

The DAC law is iu = iu0 · k[s] · (B + n) / B, with B units of base current, the five LSBs adding n units and the two MSBs selecting the diode finger count. The ideal step is 1/(B + n) inside a segment, and the segment boundaries are set by the ratios of finger counts.

## Failure

With B = 80 and 68, 49, 35 and 25 fingers, the first run of all 128 codes at tt gave a span of 3.54 instead of 3.77, a largest step of 1.20% instead of 1.25%, and the step from code 31 to 32 was -0.03%, so the law was not monotonic.

The cause is not in the DAC. The tail fingers sit at a fixed drain voltage (0.3 V, 0.2 V at ss_cold) while the diode's drain follows its gate. Even a diode made of one tail finger gives a tail current that grows as the diode current to the power 0.95 to 0.98 because of the tail's drain-induced barrier lowering. With the four-finger stack the exponent is 0.954 to 0.957 at every corner. Every step and the span shrink by that exponent in log terms, and the 68/49 ratio (1.3878) left no room for it at the first boundary.

## Fix

The law is predistorted for an exponent of 0.955:

- The base is 78 units, so the largest in-segment step is 1.23% at tt and 1.24% at ss_cold.
- The diode has 82, 58, 41 and 29 fingers (ratios 1.414, 1.415, 1.414), which puts the boundary steps at 1.10 to 1.16% at tt.

The span is 3.70 at tt and 3.63 to 3.78 over the corners. A span of 3.8 with no step above 1.25% cannot be reached with this exponent, since 127 steps of at most 1.25% that fall by 1/(B + n) inside each segment give at most about 3.8 before compression. We kept the step limit and took the smaller span. B = 77 with 48, 34, 24 and 17 fingers gave a span of 3.71 but a step of 1.26% at ss_cold.

The bases and finger counts were later set again at ff_cold, where each step in Hz is largest (DAC quarters scaled at ff_cold).
