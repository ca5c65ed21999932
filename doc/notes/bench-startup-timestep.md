# Start-up run stopped on 'timestep too small'

The startup bench runs the whole macro for 15 us from a 1 us supply ramp.

## Failure

With the project's options (gear, reltol 1e-4, cshunt 1e-15) ngspice stopped at tt near 7.96 us with `Timestep too small ... trouble with node "iref"`, during a comparator transition. The oscillator had started and given 15 rising edges by then.

## Fix

The deck sets reltol to 5e-5. The run then completes at tt in about 80 s. A cshunt of 1e-14 also carried it through, but it adds 10 fF to every node, so we kept the tighter tolerance.

## Later changes

The deck later set trtol to 1 in place of the tighter reltol, for the switched-reference oscillator, which stopped at its first comparator trips at ff_cold. That oscillator is not in the macro, and on 20 Dec 2026 the deck was run with the project's options alone (`signoff sim`, 12 us): tt, ss_cold, ss_hot and ff_cold ran through (settled in 4.14, 4.81, 4.72 and 3.64 us, in 231, 241, 162 and 363 s), but ff_hot stopped on 'timestep too small, trouble with node iref' at 5.7 us. The deck keeps trtol at 1.

The run is now 12 us long instead of 15, with its final values taken over the last microsecond, which leaves 7 us after the slowest settling seen.

Outside signoff, the ff_hot deck to 8 us stopped at 5.7 us as it stands and with gshunt 1e-12. It ran through without the 10 pF MIM on iref, with an ideal 10 pF capacitor in its place, with trtol 1 and with chgtol 1e-15. The kit's MIM model has 55 mOhm in series with its capacitor, which puts a sub-picosecond node next to iref, but any change of option or circuit moves these stops, so one run each proves no cause.

The stops named iref are Newton solves across a comparator edge that diverge to NaN, from which no retry recovers (see the note on time-step stops at the reference gate line). trtol 1 shortens the steps into the edges, and with it no solve diverged at any corner.
