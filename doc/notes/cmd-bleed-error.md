# Detector bleed current

## Failure

Node 2 and the oscillator integrator sat 30 to 40 mV below vcm at every
corner. The detector's bleeds are uncascoded tail-type fingers with their
drains at the node (0.6 to 0.8 V), while the DAC diode that sets their gate
sits at 0.3 V, so they sank about 15% more than the trims supplied.

## Fix

The bleeds are cascoded from vcas like the OTA pairs. The common-mode error
of node 2 is now set by the detector's finite loop gain and is still 20 to
40 mV low at ss corners. It is printed by the cmfb bench; no row holds node 2.
