# Operating point for the oscillator's common-mode loop

The oscillator integrator has its own detector loop, whose gain must be measured at an operating point with the integrator near its midpoint. A free-running relaxation oscillator has no stable operating point, only the metastable one, where the comparator is balanced and the integrator has no differential drive.

## Failure

On the bias blocks and the oscillator alone, the metastable point converged only now and then. Fresh sessions at codes 0, 64 and 127 with and without `noopiter` converged without a failed stepping method in 9 of 30 runs over the five corners, and in none at ss_cold. Nodesets from a converged neighbouring code, other pivoting, KLU, a larger gmin and more gmin or source steps did not make it reliable. When ngspice gives up it falls back on a transient operating point, which starts from the ramped supplies at zero and returns a circuit near 0 V. The comparator and the integrator close a loop of very high DC gain through the drive switches, so the balance point is ill conditioned.

The held form of the top in the bench library, with the comparator outputs tied to 0 and vdd, converges, but it applies a constant drive to the integrator. At tt and code 64 the integrator sits at 0.965 V and 0.408 V, which is no place to measure its common-mode loop.

## Fix

The cmfb bench splits the comparator outputs from the switch gates and the output buffer in its copy of the oscillator. A 1 F capacitor joins each pair again, and a 1 GH inductor holds the gates at vdd. At DC both drive switches conduct, both OTA inputs sit at vcm and the integrator rests at its midpoint (0.6809 V on both sides at tt and code 64). Above a few hertz the oscillator is whole again. This operating point converged on the whole macro at all three codes and all five corners on the first attempt.
