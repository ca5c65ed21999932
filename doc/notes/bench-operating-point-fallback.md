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

## Stepping at ss_cold

Runs outside signoff on 21 Dec 2026 followed gmin and source stepping with `set ngdebug` on the cmfb bench's I-detector deck at ss_cold, codes 64 and 127.

- Dynamic gmin stepping stalls at 5.3e-8 S (code 64) and 7.4e-8 S (code 127). At that gmin the divider of nelif_vcm is loaded so hard that its tap sits near 0.15 V instead of 0.63 V, vcm lies between 0.2 and 0.3 V and the OTA pairs are off. In this half-dead macro the held oscillator core has two branches (intp near 1.0 V or near 0.16 V at the same gmin), and a step from one to the other needs more Newton iterations than itl2 (50) allows. With the oscillator core replaced by its ladder, or with its integrator OTA or its comparator removed, gmin stepping completes at both codes.
- With `option itl2=400` gmin stepping completed at both codes as well, but after 3318 and 5059 iterations, and with 100 or 200 it still failed at code 127. Raising itl2 therefore costs more than the transient.
- True gmin stepping fails at its first step.
- Source stepping stalls between 3.4 and 5.3% of the supplies (37 to 57 mV). It stalls near that supply also with the oscillator core, the comparator or the filter removed, so the cause most likely lies in the bias, DAC, vcm and cascode blocks near zero supply. We have not located it further.
- The transient fallback starts from the state that the failed source stepping leaves. After 12 us it lies about 20 uV from the point that gmin stepping or a transient from zero reaches (vcm, both common modes, vcas), which is well inside the 0.1 mV that the benches need.

The cost of one operating point of this deck, in Newton iterations:

| Way to the operating point | Iterations |
|---|---|
| gmin stepping at tt, code 64 | 433 |
| gmin stepping at ss_cold, code 64, comparator outputs held | 1108 |
| 12 us transient from zero at ss_cold, code 127 | 1693 |
| Failed stepping and the 12 us fallback at ss_cold, code 64 | 5004 |

A 6 us transient took 1453 iterations and gave the same point to 1.1 uV, so the fallback's length is not where its time goes. Leaving source stepping out (`optran 0 1 0`) made true gmin stepping run for 38,000 iterations, after which the transient stopped on 'timestep too small', so the stepping order stays as it is.

## Held comparator, tried

A held form that also holds the comparator's own outputs, at the state that the railed integrator gives them (q_open high), was tried. Their state reaches no node outside the comparator, and with them held gmin stepping at code 64 reached the point of a 40 us transient from zero to 0.1 uV on every node printed. It let gmin stepping complete at code 64 of the I-detector deck only, not at code 127, nor in the Q-detector deck or the dac bench, and saved 20 s of 322 in the cmfb bench at ss_cold (`signoff sim`, CPU time, 12 transient operating points against 9) and nothing in the dac bench there (21 and 21). The benches keep the form as it was.
