# Timestep too small in the comparator

## Failure

Transients of the whole macro stopped with 'timestep too small' (ngspice named
the node iref), at a time that moved with any change of option or stop point.
The last accepted points were always inside a comparator transition.

## Fix

Every node gets 1 fF from the option cshunt (set in the configuration's
[spice] options), the comparator's internal nodes carry realistic wire loads
of 5 to 10 fF, and its tail-steering switches are 0.3 um long instead of
0.13 um. Over six stepped searches one still failed. The trim search runs
again in a new session with another numerical setting when ngspice stops this
way, keeping the counts it found.

The hd3 bench's 12 us tone run met the same stop at ss_cold and at ff_hot in the signoff run of 20 Dec 2026 (node iref again), after its search had found the locked codes. It now starts again from zero with reltol 5e-5, then trapezoidal steps, then reltol 1e-3. With `signoff sim` at ss_cold the second setting completed (-37.75 dBc), and at ff_hot the first (-43.43 dBc).
