# Series-stacked OTA replica

## Failure

The OTA's common-mode replica was first enlarged as series-parallel stacks of the unit geometry at the unit's W/L and current: the tail as three series devices of six tail units each, the diode as two series devices of four load units. In a transient of the trim-search deck at tt (code 64, 8 us from the supply ramp, run outside signoff on 20 Dec 2026) the filter outputs' common mode settled at 0.564 V against 0.681 V with the one-finger replica, and the oscillator's integrator sat at 0.37 V on both sides and never oscillated.

## Cause

A dc sweep of the stacked tail against two unit tails in parallel, both at 0.25 V of drain voltage, gave 0.607 against 0.652 uA at vbn = 0.238 V (7% short), 9% short at 0.2 V and 0.5% at 0.4 V. Each device of the stack works at a small drain voltage, so the stack misses the drain-induced barrier lowering that the single main tails have in weak and moderate inversion. The replica current then falls short of the tails' and the loads pull the outputs down. The error follows the code and the corner, so no fixed ratio can correct it.

## Fix

The replica is scaled in parallel instead: four fingers a side for the pair, eight for its cascode, tail and diode, each at the unit's density. The same deck then gave 0.681 V at the filter outputs and the oscillator ran. The replica draws 8 iu (about 2.7 uA at the typical lock) instead of 2 iu, and its mismatch term shrinks by a factor of two.
