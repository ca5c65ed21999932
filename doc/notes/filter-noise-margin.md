# Noise at the fast, hot corner

## Failure

With 3.6 pF integrators and the planned gm the input noise was 103.8 nV/rtHz
at ff_hot and 102.1 at ss_hot (schematic, .noise), against 100. The largest
sources were the PMOS loads and pairs of the node-2 cross OTAs, whose noise
current enters the output node directly.

## Fix

The loads were moved to strong inversion (W/L 1/6 per finger, half the gm of
the earlier W/L 2/3), and every capacitor and every gm was raised by 20%
(C_f = 4.32 pF as two 2.16 pF MIMs, finger counts 12, 5, 5, 5, 19 and 19 for
gm1, gmQ, gm2, gm3 and the two cross OTAs). The noise is 90 nV/rtHz at ff_hot
and 76 at tt. The finger counts put the lowpass corner at 5/19 of the 2 MHz
shift, 0.53 MHz, and gmQ with the 100 kOhm node-1 loads gives Q near 0.7.
