# OTA degeneration against the DAC span

## Failure

With 200 um of rppd per finger the cascoded OTA needed 0.24 uA per finger at
ff_cold and 0.95 uA at ss_hot to put the filter at 2 MHz, a ratio of 4:1,
while the DAC spans 3.8:1. Degeneration flattens gm against tail current
(gm grew as I to the 0.45 here), and the slow corners carry both the large
capacitor and the large resistor, so their gm/C deficit compounds. A wider pair
in weak inversion steepened the law but lost headroom at ss_hot.

## Fix

120 um of rppd per finger (gm*R near 0.2). The filter then locks between
0.19 uA (ff_cold) and 0.58 uA (ss_hot), 3.0:1, inside the DAC's span. The
OTA's own HD3 at 125 mV rose to about -25 dBc, but the filter attenuates the
-6 MHz product of the node-2 cross OTAs by about 12 dB, and the biquad gave
-41 dBc at tt for the 100 mVpp tone. The DAC reference was moved from 19 to
26 units so that code 64 gives 0.33 uA.
