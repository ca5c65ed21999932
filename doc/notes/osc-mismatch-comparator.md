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

Not done yet. The estimates are one threshold pair whose gates q swaps between the ladder ends, so that its offset cancels to first order; comparator tails of about 56 um2 each in strong inversion, as a common-centroid pair; and a replica four times larger (about 2 uA more). Together they come to about 0.9% period sigma. None of these has been simulated, and the other corners, the other codes and the filter OTAs' own mismatch were not examined.
