# Detector drain on its own gate

## Failure

Node 2 sat at 0.807 V with vcm at 0.70 V. The sense node of the detector read
0.628 V, 180 mV below the node it averages.

## Fix

The detector device had its drain typed on the sense node instead of vdd, so
it drew the tail current through the 1 MOhm sense resistors. With the drain
at vdd node 2 settled 20 mV below vcm.
