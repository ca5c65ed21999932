# Slow transients with the logic in d_cosim

## Failure

The loop bench's whole-macro transient ran at 20 to 26 s per simulated microsecond in the CI run of the first cut, about twice the rate of the same macro without the logic, and took 25 to 70 minutes a corner.

## Cause

Runs of the loop deck to 4 or 6 us at tt outside signoff (20 Dec 2026), with `rusage all`:

| Deck | Accepted time points | Newton iterations |
|---|---|---|
| code from plain sources, no logic (6 us) | 2,160 | 12,275 |
| tune_ctrl in d_cosim (6 us) | 4,218 | 20,669 |
| d_cosim present, its outputs unused, no clock and no oscillator events (4 us) | 1,766 | 8,324 |
| output bridges alone, driven from ground (4 us) | 1,720 | |
| no logic, `.option trtol=1` (4 us) | 1,783 | 8,270 |
| no logic (4 us) | 1,044 | 5,312 |

The events themselves cost little. Any XSPICE digital instance sets the truncation tolerance trtol to 1 instead of the default 7, and `.option trtol=7` in the deck does not undo it. The time points double wherever the oscillator runs.

## Fix

Setting the ngspice variable xtrtol to 7, which XSPICE then uses for trtol, brought the whole d_cosim deck to 1,111 time points and 6,128 iterations over 4 us, as the macro without the logic takes. It did not last: in the CI run of 20 Dec 2026 the loop bench with xtrtol at 7 stopped on 'timestep too small' at a comparator trip at ff_cold, ff_hot and ss_hot (3.7 to 22 us), and the power bench at tt, and each started again at 1. The loop ran 114 us in 41.6 CPU minutes at tt with 7, about what the first cut's runs took at 1 over 82 us. The d_cosim benches therefore keep XSPICE's trtol of 1, and the loop bench stays the longest run of CI.

reltol 1e-3 was tried as well and rejected: it shortened the oscillator's period by 4% (241.2 against 251.5 ns at code 68, tt), more than the count's dead band.

## Third setting

The loop deck at ff_cold was run to 24 us outside signoff on 20 Dec 2026 with xtrtol at 1, 2, 3 and 7, four runs side by side:

| xtrtol | Accepted time points | Newton iterations | CPU time |
|---|---|---|---|
| 1 | 31,491 | 159,613 | 995 s |
| 2 | 25,202 | 136,457 | 850 s |
| 3 | 21,829 | 119,399 | 733 s |
| 7 | stopped at 13.1 us | | |

The power bench now starts at 3, which takes a quarter less time than 1, and starts again at 1 after a stop. The loop bench tried the same, and its run at ff_cold stopped on 'timestep too small' after 26 us and 13 minutes (`signoff sim`, 20 Dec 2026), so the loop kept 1 until its parts were split again (below).

## Where the time goes

Runs of the trim-search deck (oscillator, bias, DAC, vcm and cascode bias, about 200 MOS) at tt, code 59, to 8 us outside signoff on 20 Dec 2026, with `rusage all`:

- Matrix load, the device evaluations, takes 87% of the transient's time. Each MOS evaluation costs about 14 us.
- Between 6 and 7 us there are 533 accepted time points: about 35 in the 5 ns around each comparator trip, down to 10 to 100 ps apart, and about 23 on each ramp, 3 to 10 ns apart. Each accepted point takes about six Newton iterations, rejected ones included.
- A maximum step of 20 or 40 ns instead of 10 ns, trap instead of gear, reltol 2e-4, vntol 1e-5, abstol 1e-10 or itl4 30 changed the iterations by 9% or less, or stopped the oscillator from starting (abstol 1e-10, and a maximum step of 40 ns).
- Five times the comparator's node capacitances cut the iterations by 8% and moved the period by 3.5%.
- The kit's MIM model puts 55 mOhm in series with each capacitor. A copy without it changed nothing in the time taken.

The whole-macro decks add the filter, about 200 MOS more, and evaluate it at every one of these points, so a loop run costs 20 to 30 s a simulated microsecond at tt and more at ff_cold.

## Three parts

The loop bench now runs three transients a corner instead of two. The lock and hold parts leave the filter out (the search form of the top, about half of the devices), since the filter is outside the loop and loads vbn, vcas and vcm only with gates. The tones go to a third part, the whole macro forced at the lowest locked code and released, which ends at 24 us, inside the first window: the wanted tone is read over 11 to 16 us and the image over 19 to 24 us, 10 periods each. The hold part covers the window's end.

`signoff sim` of the loop bench, 20 and 21 Dec 2026, on a machine shared with other runs:

| Corner | XSPICE trtol | Lock windows | Hold codes | Pass gain | Tone rejection | CPU time |
|---|---|---|---|---|---|---|
| tt | 1 | 2 | 1 | 7.319 dB | 35.21 dB | 2,503 s |
| tt | 3 | 2 | 1 | 7.315 dB | 35.21 dB | 2,220 s |
| ss_cold | 3 | 2 | 1 | 7.501 dB | 34.64 dB | 2,509 s |
| ss_hot | 3 | 1 | 0 | 7.214 dB | 34.69 dB | 1,614 s |
| ff_cold | 3 | 1 | 0 | 7.094 dB | 35.14 dB | 2,047 s |
| ff_hot | 3 | 1 | 0 | 6.636 dB | 34.86 dB | 1,839 s |

The two whole-macro parts had taken 51 CPU minutes at tt on a quieter machine, with 7.32 dB and 35.22 dB. Without the filter the lock and hold parts ran at about 14 s a simulated microsecond at trtol 1, against 27 s for the function part. At trtol 3 the five corners took 170 CPU minutes in all. The lock part takes the longest, 77 us where lock comes in the second window, as it does from one code below whenever that code's window counts out of band. Every part now starts at an XSPICE trtol of 3 and starts again at 1 after a time-step stop. None of the five corners stopped, ff_cold included, where the whole-macro lock part had stopped at 3.

## Two parts

The hold part repeated the lock part's last window. From one code below, the lock part's first window counts out of band and steps to the lowest locked code, and its second window counts that code from the start, as the hold part did after its release, but for the two reference cycles that a window still counts at the code before the step. Lock and the hold's one step come at that window's last edge in both. The hold is therefore now taken from the window of the lock part in which lock rises (the code at its end against the code it started at), and the hold part is gone. The function part reads each tone over 5 periods instead of 10 (wanted 10 to 12.5 us, image 15.5 to 18 us after the switch at 12.5 us) and ends at 18 us instead of 24. Both reads start more than seven time constants of the filter's poles (0.42 us) after their last change.

`signoff sim` of the loop bench at tt, 21 Dec 2026, on a machine shared with other runs: lock windows 2, hold codes 1, pass gain 7.316 dB, tone rejection 35.23 dB, against 2, 1, 7.315 dB and 35.21 dB with the three parts; 1,252 s of CPU time against 2,220 s, and 14.8 minutes of wall time. The function part took 6.4 minutes for its 18 us and the lock part 14 minutes for its 77 us, about 11 s a simulated microsecond. No part stopped on a time step.

The same bench at ss_cold and ff_hot (`signoff sim`, 21 Dec 2026): ss_cold locked in 2 windows with a hold of 1 code, 7.501 dB and 34.67 dB (three parts: 2, 1, 7.501 dB, 34.64 dB) in 1,541 s of CPU time against 2,509 s; ff_hot locked in 1 window, 6.636 dB and 34.86 dB (6.636 dB, 34.86 dB) in 1,032 s against 1,839 s. At ff_hot the forced code, one below the search's locked codes, counted 127 in the loop, so lock rose in the first window and the count stepped the code up at the same edge. That step is now the hold, 1 code where the separate hold part, forced at the next code up, had shown 0.
