# Planted oscillator fault and the corners that catch it

The planted fault osc_full_capacitor gives the oscillator's integrator the capacitors of a whole filter node instead of half of one. Its row is lock_from_reset_model: the model bench builds the table from the faulty oscillator's counts, and the model must then fail to lock within 100 windows from reset.

## Estimate

The period has a part that doubles with the MIMs and a part that does not: the comparator's delay and the integrator's wire load, which the fault leaves as it is. At tt the faulty oscillator counted 1.86 times less than the good one at code 0, 1.82 times at code 59 and 1.78 times at code 127, so the second part is about 18% of the good period near lock. A corner therefore still locks with the fault only if its good count rises by about 1.8 between its lock code and code 127.

The good counts come from the model bench at tt (85 at code 0, 91 at code 8, 116 near code 44, 128 near code 60, 169 at code 120, 173 at code 127) and at ss_cold (128 at code 86, 152 at code 127). For ss_hot, ff_hot and ff_cold the count against the code is taken to keep its tt shape:

| Corner | Good lock code | Good count at 127 over count at lock | Fault caught |
|---|---|---|---|
| tt | 59 to 61 | 1.35 | yes, run (128 windows, no lock) |
| ss_cold | 85 to 88 | 1.19 | yes, estimate |
| ss_hot | near 120 | about 1.03 | yes, estimate |
| ff_hot | near 44 | about 1.49 | yes, estimate |
| ff_cold | near 8 | about 1.89 | no, run (lock in 55 windows at code 118) |

## Runs

Both runs used `signoff sim signoff/nelif.toml model` on a copy of the project in /tmp with the patch applied (21 Dec 2026).

- tt: the faulty oscillator counted 45.8 at code 0, 69.7 at code 59 and 96.9 at code 127, so the search ended at code 127 and the model ran its 128 windows without lock. lock_windows = 128 fails the row. 497 s of CPU with the bench as it stands, one restart after 'timestep too small' (392 s and one restart with the earlier one-period sweep).
- ff_cold: the faulty oscillator counted 127 to 129 at codes 118 to 121, and the model locked in 55 windows from reset at code 118. The row passes there, so the fault is not caught at ff_cold. 963 s of CPU, one restart after 'timestep too small'. This run was made with the earlier one-period sweep, which does not touch the counts near lock.

The fault is caught by the row as a whole, which fails at four of the five corners. It is not made to fail at ff_cold, since that would take a weaker design (a narrower DAC range) or a model that ignores its table.

## Miscount seen

In the ff_cold run the sweep counted 129 at code 0 right after the jump from code 122, where code 8 counted 69, from a single period. The sweep now reads two periods and drops a pair that disagrees by more than 0.5%, and so does the search's count of a slow oscillator.

## In CI

In the clean-clone CI run of f71f99c (21 Dec 2026) the fault ran at all five corners. The row failed at tt, ss_cold, ss_hot and ff_hot (128 windows, no lock) and passed at ff_cold (lock at code 118 in 55 windows), so signoff counted the fault caught and the ff_cold corner stays a known miss, recorded here and in the README.

The first CI run of that day crashed the bench under the fault at ss_cold: after a time-step restart the search's slow count met 1.4 MHz at code 16, where 3 us holds only four rises, and its five-rise measure was not allowed to fail. The slow count now runs on, doubling its span, until five rises are in (commit f71f99c); a patched-copy run at ss_cold then counted code 16 at 45.63 against 45.67 before the restart, and the row failed there as it should.

In the same CI run the transistor search under the fault at ff_cold counted 138.35 at code 8, its first code, against 68.61 at code 7 and 64.50 at code 0, and so reported code 8 as the transistor code. That first count, from 7 to 10 us, after start-up, is about twice the true one, and its cause has not been traced. Whether such a count can occur in the good design's searches, which share the procedure, has not been checked.
