# Oscillator and filter tracking over corners

## Failure

The loop tunes the oscillator to 4 MHz, and the filter centre should then sit at 2.00 MHz at every corner. In the CI run of 20 Dec 2026 (schematic, no mismatch) the tuned bench found:

| Corner | Locked codes | Centre error at the locked codes |
|---|---|---|
| tt | 68 to 70 | 0.30 to 0.97% |
| ff_cold | 13 to 14 | 0.00 to 0.69% |
| ff_hot | 51 to 53 | 4.0 to 5.1%, centre low |
| ss_hot | 125 to 127 | 2.7 to 3.6%, centre high |
| ss_cold | 93 to 95 | 12.7% at code 93, centre high |

The bandwidth follows the centre, so the bandwidth row fails at ss_hot (1.176 MHz) and ss_cold (1.262 MHz) as well.

## Cause

Part of the error is the comparator and switch delay, which the ladder absorbs only at tt. The tuned bench's search deck was run outside signoff with the code fixed (tt at code 68, ss_cold at code 93) for 5 us, and the integrator's peaks were measured against the threshold from the ladder:

| Corner | Threshold | Peaks | Peak over threshold |
|---|---|---|---|
| tt | 65.7 mV | +77.8, -78.7 mV | 1.191 |
| ss_cold | 70.8 mV | +91.0, -88.5 mV | 1.267 |

The ramp runs 19% past the threshold at tt and 27% at ss_cold, which lengthens the ss_cold period by 6.4% against tt. The other 6% at ss_cold has not been traced. Candidates are the large-signal gm of the oscillator OTA at 43 mV of drive, with its pair close to triode at 1.08 V and -40 C, and the settling of the drive switches. The sign of the error at every corner (high where the comparator is slow, low at ff_hot) fits the delay.

## Fix

Not fixed yet. The rows centre_tuned and bandwidth stand in the pending list with these figures. The comparator should take a much smaller share of the half period (today 19% at tt), through more bias current or fewer stages, and the remaining delay should be absorbed by something that tracks the corner, before the ladder is re-centred.
