# Loop gain at the detector's feedback node

The detector loop is opened at the feedback node of nelif_cmd, between the reference drain with the diode and the two trim gates.

## Failure

A voltage injection alone gives the loop gain only when the impedance on the driven side is far below that on the load side. Here the driven side is the diode, about 1/gm with its own gate capacitance, and the load side is the gate capacitance of two trim devices of the same size. Above a few megahertz their ratio tends to the ratio of the gate capacitances, about 2 by the device sizes, and -v(diode side)/v(trim side) tends to it instead of falling off. For the I detector at tt and code 127 the voltage ratio alone fell below 1 at 5.8 MHz, rose above 1 again at 15 MHz and stayed there to the end of the sweep. For the oscillator's detector its first crossing showed 30 degrees where the loop has 16.

## Fix

The bench uses Middlebrook's double injection. One AC run drives the voltage source in the split and gives tv = -v(driven)/v(load), a second drives a current source into the load side and gives ti = -i(driven)/i(load). The loop gain T = (tv ti - 1)/(tv + ti + 2) holds whatever the impedances on both sides. The tests check it on an ngspice loop with a known margin (37.3 degrees) whose load side has twice the capacitance of its driven side. There the voltage ratio alone shows 95 degrees at 4.3 MHz and rises above 1 again at 7.5 MHz.
