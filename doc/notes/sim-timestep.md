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
