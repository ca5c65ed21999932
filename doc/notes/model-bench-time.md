# Model bench time

The model bench runs the trim search on the oscillator with its bias and DAC, counts every eighth code in the same transient, takes .ac of the held macro at every code counted, and runs the model from reset in Icarus. The model's own part takes about 2 s; the rest is ngspice.

## Failure

The bench was meant to take at most 5 CPU minutes at tt. It takes 8 to 10, and about 15 at ss_cold.

`signoff sim` runs of the bench as it stands (21 Dec 2026, on the 8-core machine shared with other runs, CPU time from /usr/bin/time):

| Corner | CPU time | Search and sweep | .ac | Time-step restarts | Transient operating points |
|---|---|---|---|---|---|
| tt | 488 s | 361 s, 43.4 us of transient | 114 s, 22 codes | 0 | 0 |
| ss_cold | 888 s | 578 s, 50.3 us, all of it at trtol 1 | 296 s, 23 codes | 1 | 15 |

Earlier versions of the bench at tt took 496 s (no restart) and 572 s (one restart at the step from code 16 to 24, after which the rest of the transient ran at trtol 1).

## Cause

- The transient runs at 6 to 8 s of CPU a simulated microsecond at tt, depending on the load of the machine. Changing the code costs little of its own: with codes held 1.6 us each, a stretch that starts with a code step took 9 to 13 s against 8 to 11 s for the same stretch without one.
- The search itself needs 16.5 us (4 us of start-up and five codes at 2.5 us), and each of the 17 codes of the sweep about 1.6 us (settling and two periods).
- Each code on .ac costs an operating point by gmin stepping, about 5 s at tt. At ss_cold 15 of the 23 operating points needed the 12 us transient fallback.
- At ss_cold the first search session stopped on 'timestep too small' at 3.71 us in both runs, before the first count, so the whole transient ran again at trtol 1, about twice as slow.

## Settling of the sweep

We held codes 59, then 0, 8, ..., 127 for 4 us each on the search deck at tt and compared the count from one or two periods after a given settling time with the count over the last five periods of each code:

| Settling | One period, worst | Two periods, worst |
|---|---|---|
| 0.3 us | 0.81% (code 96) | 0.55% (code 96) |
| 0.5 us | 0.35% (code 32) | 0.23% (code 32) |
| 0.75 us | 0.12% (code 96) | 0.09% (code 24) |

The sweep settles for 0.75 us and counts two periods, which must agree within 0.5% (see the note on the planted oscillator fault for the miscount that this catches). That run took 775 s of CPU and stopped once on 'timestep too small', at the step from code 24 to 32.

## What would bring it to 5 minutes

Nothing within the bench as planned. Counting every sixteenth code instead of every eighth, with .ac at those codes only, would leave out 8 codes of sweep and .ac, about 2 minutes at tt. The operating points at ss_cold follow the convergence of the held macro at 1.08 V and -40 C (see the note on operating points that fall back to 0 V), and the stop at 3.71 us follows the search deck.
