# Start-up run stopped on 'timestep too small'

The startup bench runs the whole macro for 15 us from a 1 us supply ramp.

## Failure

With the project's options (gear, reltol 1e-4, cshunt 1e-15) ngspice stopped at tt near 7.96 us with `Timestep too small ... trouble with node "iref"`, during a comparator transition. The oscillator had started and given 15 rising edges by then.

## Fix

The deck sets reltol to 5e-5. The run then completes at tt in about 80 s. A cshunt of 1e-14 also carried it through, but it adds 10 fF to every node, so we kept the tighter tolerance.
