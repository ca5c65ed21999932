# Oscillator period spread under mismatch

## Failure

The project row centre_tuned_mismatch holds the tuned centre to 4% in the 20 fixed-seed mismatch samples of the tuned bench. In the signoff run of 20 Dec 2026 the samples gave 1.24 to 14.03% at tt, with 14 of the 20 outside. The oscillator counts at code 64 ran from 104.8 to 141.4 (sigma 7.3%), against 124.5 without mismatch, and each sample's count error followed its centre error (correlation 0.96). The filter's own spread is small beside this, so the loop copies the oscillator's error into the centre.

## Cause

We kept each sample's search deck and seed, so that ngspice drew the same values, left out the filter (the other 234 devices keep identical draws), and set one group of devices back to nominal with `alter` on their drawn instance parameters before a 6 us transient at code 64. Sample 3 gave 104.5 this way against 104.8 in the bench, and the all-nominal deck 124.2 against 124.5.

| Sample | Bench | Deck | Oscillator nominal | Comparator nominal | Threshold pairs nominal | Comparator tails nominal | OTA replica nominal |
|---|---|---|---|---|---|---|---|
| 3 | 104.8 | 104.5 | 121.5 | 118.0 | 116.7 | 105.8 | 108.5 |
| 10 | 140.3 | 139.9 | 124.9 | 126.0 | 125.7 | 139.9 | 139.4 |
| 5 | 133.3 | 132.9 | 123.5 | 123.6 | 130.3 | 125.6 | 132.8 |
| 9 | 117.2 | 116.8 | 125.0 | 126.7 | 121.7 | 121.0 | 114.8 |
| 1 | 127.2 | 126.8 | 124.4 | 125.6 | 125.5 | 126.7 | 125.0 |

One sigma of threshold mismatch (the kit's Pelgrom values) added to each oscillator device in turn gives a period sigma of 6.3% for the oscillator alone:

- threshold pairs xup and xdown, 4.75% (0.68%/mV a device)
- comparator tails xtaila and xtailb, 3.8% (1.36%/mV a device)
- the OTA's common-mode replica, 1.6%, mostly its tail
- the OTA input pair, 0.03% a sigma, as the 24 fingers were meant to give
- ladder, drive switches and integrator detector, 0.25% or less each

The up and down trip points come from two separate threshold pairs (w = 4 um, l = 0.3 um), so their offsets add straight into the ramp swing instead of cancelling. The threshold is also scaled by the gm ratio of the threshold and integrator pairs, which the two tails set, and those tails run in weak inversion (gates near 0.35 V), so their current ratio follows their threshold mismatch. The one-finger replica moves the integrator's output common mode (629 against 682 mV in sample 3), which lowers the ramp slope by about 3%.

## Fix

Not in the macro yet. A second attempt was simulated on a scratch copy of the oscillator, with the filter left out, at tt and code 64:

- one threshold pair (w = 4 um, l = 0.3 um, as the integrator pair) whose gates eight transmission gates (NMOS 1/0.13 um, PMOS 2/0.13 um), driven by the comparator outputs, swap between the ladder ends
- every comparator tail from a long unit, w = 6 um, l = 5 um, two units a tail (60 um2, gm/Id near 12 at tt and 15 at ss_cold; strong inversion does not fit in the 0.175 V that the first-stage tail has at ss_cold)
- a replica-size parameter in nelif_ota, 4 in the oscillator's OTA and 1 in the filter's
- the ladder's outer segments at 12.25 um and the drive segments at 19.65 um, which brings the count at code 64 back to 124.1

Over seeds 1 to 20 the count sigma fell from 7.34% to 1.52% (range 119.3 to 126.6 against 104.5 to 140.9), and the supply current rose by 0.13 uA. A one-sigma threshold shift of a threshold-pair device now moves the period by 0.1 to 0.2% instead of 2.45%, and of a tail by 0.62% instead of 2.69%. The worst seed still sits 3.9% below nominal, through the threshold pair's length mismatch or compression at 65 mV of drive, the minimum-size transmission gates and the replica diode, none of which has been separated yet. Tails twice as large gave 1.92%, which is not understood. The comparator is no faster: the ramp overshoots the threshold by 18.4% at tt and 27.3% at ss_cold, so the tracking error over corners is unchanged. Nothing was run with the filter, the loop, other corners or other codes.
