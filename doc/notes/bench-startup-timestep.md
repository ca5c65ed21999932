# Start-up run stopped on 'timestep too small'

The startup bench runs the whole macro for 15 us from a 1 us supply ramp.

## Failure

With the project's options (gear, reltol 1e-4, cshunt 1e-15) ngspice stopped at tt near 7.96 us with `Timestep too small ... trouble with node "iref"`, during a comparator transition. The oscillator had started and given 15 rising edges by then.

## Fix

The deck sets reltol to 5e-5. The run then completes at tt in about 80 s. A cshunt of 1e-14 also carried it through, but it adds 10 fF to every node, so we kept the tighter tolerance.

## Later changes

The deck later set trtol to 1 in place of the tighter reltol, for the switched-reference oscillator, which stopped at its first comparator trips at ff_cold. That oscillator is not in the macro, and the deck now runs with the project's options alone. `signoff sim` of the bench on 20 Dec 2026 ran through at tt, ss_cold and ff_cold (settled in 4.14, 4.81 and 3.64 us) in 231, 241 and 363 s, against about 9 minutes at tt with trtol at 1. The run is 12 us long, with its final values taken over the last microsecond, which leaves 7 us after the slowest settling seen.
