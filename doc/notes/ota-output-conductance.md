# OTA output conductance

## Failure

The first biquad, with uncascoded OTA pairs, gave 4.7 dB of passband gain
against the 8 dB of gm1/gm2 and 116 nV/rtHz of input noise at tt. Node 2 was
loaded by about 3 uS of differential conductance. The operating point showed
1.46 uS of drain conductance on a 4-finger pair device at 1.9 uA (an Early
voltage near 1.3 V), and 1.29 uS at twice the length. The kit's halo implants
keep the NMOS output resistance low at any length, so a longer pair does not
help.

## Fix

The pairs are cascoded (L = 0.5 um, one finger per pair finger). The cascode
gate vcas comes from nelif_casbias: a follower at the pair's density sits one
gate-source drop below vcm, where the pair sources sit, and a long diode on it
adds the cascode's gate drop and the pair's drain-source margin, so vcas
follows vcm, the code and the corner. The replica gets its own cascode so that
its current still matches the loads. The differential output conductance of a
4-finger OTA fell from 0.51 uS to 0.08 uS, the gain rose to 7.1 dB and the
noise fell to 93 nV/rtHz at tt before the other changes.
