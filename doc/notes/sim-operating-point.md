# Operating point of the whole macro

## Failure

ngspice found no operating point for the whole top at any corner (gmin and
source stepping failed, then NaN), although the filter with the bias blocks
and the oscillator with the bias blocks each converged alone. A free-running
oscillator has only a metastable DC point. Operating point by transient did
not help either.

## Fix

Transients start from zero with uic and a 1 us supply ramp. The small-signal
analyses use the whole top with the oscillator's comparator outputs held by
the bench (bench::head ... held), which leaves every device in place, so the
mismatch draws are those of the search, and the operating point exists. A
search on the top without its filter was tried and rejected: it moved the
oscillator count by 0.8% at tt, because the filter loads vcm.
