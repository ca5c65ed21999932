# Loop gain at the detector's feedback node

The detector loop is opened at the feedback node of nelif_cmd, between the reference drain with the diode and the two trim gates.

## Failure

A voltage injection alone gives the loop gain only when the impedance on the driven side is far below that on the load side. Here the driven side is the diode, about 1/gm with its own gate capacitance, and the load side is the gate capacitance of two trim devices of the same size. Above a few megahertz the ratio of the two is near 2, so -v(diode side)/v(trim side) tends to that ratio instead of falling off. For the I detector at tt and code 127 the voltage ratio alone stayed above 1 up to 15 MHz, and for the oscillator's detector it gave 30 degrees where the loop has 16.

## Fix

The bench uses Middlebrook's double injection. One AC run drives the voltage source in the split and gives tv = -v(driven)/v(load), a second drives a current source into the load side and gives ti = -i(driven)/i(load). The loop gain T = (tv ti - 1)/(tv + ti + 2) holds whatever the impedances on both sides. The tests check it on an ngspice loop with a known margin (37.3 degrees) and equal impedances on both sides of the split, where the voltage ratio alone gives no crossing at all.
