# DAC bench time

The dac bench reads the centre of the held macro from an ac sweep of the wanted tone, takes the law of the DAC at every code from a small deck, and bounds every step it does not simulate on the macro.

## Failure

In the CI run of 20 Dec 2026 the dac bench took 55 minutes over the five corners, about 11 minutes a corner, for 128 codes on the macro. Each code costs one operating point of the whole macro and a sweep of 651 points. The operating point takes 600 to 900 Newton iterations of dynamic gmin stepping (about 4 s of CPU at tt) and the sweep about 2 s.

The operating point cannot start from the previous code's solution. The kit's OSDI models are evaluated with limiting initialised at the first iteration, so a plain Newton start after a converged operating point, with or without nodesets, fails and gmin stepping starts again from zero. A dc sweep of the code with ramped bits fell back to a full operating point at most points, on the macro and on the DAC alone.

## Fix

The filter sees the code only through vbn, so its centre is one rising function of the tail current. The bench now works in three stages:

- The law, the replica tail current at all 128 codes, comes from the bias block and the DAC with the filter's tails on vbn (about 45 s at tt).
- The macro's centre is measured at codes 0, 16, 32, 48, 64, 80, 96, 112 and 127. The sweep keeps the 500 points a decade of the full sweep, on the same grid, over a band of 1.6:1 either way of a guess from the nearest measured codes, and falls back to the full band when an edge lies outside it.
- Between base codes the centre's exponent against the tail current is taken as monotone. It then lies between the secant exponents of the neighbouring stretches, widened by 0.01 for the centres' own error, which bounds every step not measured (meas::step_bounds). Both ends of every step whose bound reaches the largest measured step are measured, three steps a round, until no bound does.

The bench stops with an error when the secants turn, since the bound then does not hold. The printed step is the larger of the largest measured step and the largest bound, so a skipped step can only raise it.

| Corner | CPU time | Codes on the macro | Transient operating points |
|---|---|---|---|
| tt | 115 s | 21 | 0 |
| ff_cold | 134 s | 26 | 0 |
| ff_hot | 79 s | 16 | 0 |
| ss_hot | 114 s | 18 | 0 |
| ss_cold | 704 s | 28 | 12 |

These are signoff sim runs of 20 Dec 2026 with the DAC of the note on quarters scaled at ff_cold, 1146 s of CPU over the five corners against about 55 minutes before. At ss_cold the operating point of the macro fails dynamic and true gmin stepping and source stepping at 12 of the 28 codes, most of them in the upper half, and falls back to the 40 us transient operating point, about 40 s each. A transient operating point without the stepping before it stopped on 'timestep too small'. ss_cold therefore still takes about 12 minutes, and the cause lies in the convergence of the macro at 1.08 V and -40 C, not in the bench.
