# Operating points that fall back to 0 V

The dac and cmfb benches change the code between analyses, and every analysis solves a new operating point of the macro with its oscillator held.

## Failure

At ss_cold the dac bench found no -3 dB edge at codes 16, 42, 53, 75, 79, 93, 102 and 122, with the response peaking at the start of the sweep. The operating points of those codes had failed: gmin stepping and source stepping gave up, and ngspice fell back on its transient operating point. That run starts from the supplies at their time-zero value, which the ramp puts at 0 V, so it returned a macro near 0 V (vcm 1.3 uV). ngspice prints no error line for it, so the run went on and the response came out near 1e-16.

That run set `noopiter`, which we had used to avoid the singular-matrix warnings at the vcm buffer's compensation node that the plain Newton start printed at some codes at tt. The session runner counted those warnings as errors at the time. It now treats them as warnings, and the plain start found the operating point at codes 16, 42, 53 and 75 at ss_cold, the four of the failing codes that we tried.

## Fix

Both benches check every operating point. The dac bench accepts a sweep whose gain reaches 1e-3 (the passband gain is near 2.2 and the image response near 0.1), and the cmfb bench accepts an operating point with vcm above a quarter of vdd. They start with `noopiter`, which took 1.19 s a code (operating point and sweep) at tt against 1.40 s with the plain start, and a code that fails is solved again with `option noopiter=0`.

At ss_cold, codes 79 and 93 failed both ways, also in new sessions, and after such a failure ngspice often failed the next codes in the same session as well. For these the bench closes the session, solves the neighbouring code in a new one, and opens another with every node voltage of that point as a nodeset, which the plain Newton start then uses. Codes 79 and 93 converged this way from codes 78 and 92, and the session went on with the following codes. A code that fails even so stops the bench with an error.

## Second failure

In the CI run of 20 Dec 2026 the tuned and dac benches still stopped at ss_cold: the tuned bench found no operating point at code 94, nor at code 93 in a new session, although the main session had solved code 93 a moment before. With the filter's common-mode cycle mended (see the note on output common modes cycling at ss_cold), the point itself is stable, and a 40 us transient from zero reaches it.

## Second fix

The small-signal decks (tuned, dac and cmfb) now keep their supplies steady, with no ramp, and every session sets `optran 1 1 1 20n 40u 0`. The normal Newton, gmin and source stepping still come first, and the transient fallback then runs 40 us from zero with the supplies on, which settles the macro instead of leaving it at 0 V. On the failing deck at ss_cold, code 94 solved this way in 18 s to vcm 0.630 V and outputs at 0.607 V, where the ramped supplies had left vcm at 1.2 uV. The tuned bench at ss_cold then ran to its end (`signoff sim` at ss_cold, locked codes 93 to 95).

## Third failure

In a tuned run at tt on the drawn core (`signoff sim`, 20 Dec 2026) every operating point started with a singular matrix at inner nodes of the split resistors and then went on to gmin stepping, so the plain Newton start was wasted work each time. At ss_cold 8 of the 9 operating points of the same bench failed gmin and source stepping as well and ended in the transient fallback, and the filter part of the run took 12 minutes.

## Third fix

The sessions set `optran 0 1 1`, whose first flag turns the plain Newton start off. Three operating points and sweeps of the tt deck took 20 s against 48 s with it, both run side by side outside signoff. Once a session's operating point has needed the transient fallback, it sets `optran 0 0 0` and goes to the transient at once. The fallback runs 12 us in 50 ns steps instead of 20 us in 20 ns steps: on the ss_cold deck at code 86, 10 us gave the same vcm and outputs to 0.1 uV as 20 us.
