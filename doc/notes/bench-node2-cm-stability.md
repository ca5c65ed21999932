# Stability of the node 2 common-mode loops

Each node 2 detector senses the output common mode through two 1 MOhm rhigh resistors, compares it with vcm in a pair whose reference drain feeds a PMOS diode, and drives the two trim devices on the outputs from that diode. The integrating capacitors float between the outputs, so the common mode of node 2 sees only the wire loads, the drains of the OTAs, the detector and the limiter. The oscillator integrator has the same detector on the same kind of node.

## Failure

The cmfb bench gives negative margins for both node 2 detectors (I and Q agree to 0.1 degree) at every corner but ff_hot, and the margin falls as the code rises:

| Corner | Node 2, code 0 | Code 64 | Code 127 | Oscillator, code 127 | vcm buffer, worst |
|---|---|---|---|---|---|
| tt | 26.7 | -6.8 | -46.1 | 16.2 | 84.0 |
| ss_cold | 13.6 | -33.6 | unstable around the loop | 15.8 | 94.0 |
| ss_hot | 29.2 | -2.6 | -38.9 | 25.4 | 85.4 |
| ff_cold | 22.5 | -12.3 | -53.5 | 8.1 | 82.6 |
| ff_hot | 43.5 | 23.6 | 4.1 | 26.4 | 76.5 |

Margins are in degrees. The loops cross 1 between 2.2 and 6.9 MHz with 24 to 31 dB of gain at low frequency. At ss_cold and code 127 the phase of T rises through a resonance near 2.5 MHz, so the circuit around the loop is itself unstable.

The startup bench shows the result at code 64. At tt the node 2 common modes oscillate by 125 mV peak to peak near 4.0 MHz, with I and Q in antiphase, up to the end of the 15 us run, and settle_us is printed as 100 at tt, ss_cold, ss_hot and ff_cold. At ff_hot, where the margin at code 64 is 23.6 degrees, the macro settles in 6.3 us.

## Cause

The crossing frequency follows the detector and trim currents, which follow the DAC, while the pole of the sense node (0.5 MOhm against the detector gate) stays put. The feedback node adds a second pole near the crossing, from the diode's gm against its own gate and those of both trims (each w=4u l=3u). We tried changes to the I detector alone at tt on a scratch copy of the netlist:

| Change (I detector only) | Code 64 | Code 127 |
|---|---|---|
| as drawn | -6.8 | -46.1 |
| 20 fF of MIM across each sense resistor | 7.1 | -28.5 |
| sense resistors of 250 kOhm (l=85u) | 16.7 | -7.7 |
| diode and trims at w=1u l=0.75u | 22.0 | -16.3 |
| 0.5 pF of MIM from each output to vss | 61.4 | 47.4 |
| 1 pF of MIM from each output to vss | 76.5 | 68.3 |

## Fix

Common-mode capacitance at the nodes is the change that works. The biquad now has 1 pF of MIM (w=l=25.8u) from each pin of node 1 and node 2 to vss, and the floating capacitors are 3.82 pF (two 1.91 pF MIM in parallel), so each node keeps 4.32 pF of differential capacitance. The oscillator integrator has 0.5 pF (w=l=18.2u) from each side to vss and 1.91 pF floating, which keeps its 2.16 pF. With them, the cmfb bench at tt (schematic, no mismatch) gives a worst margin of 60.1 degrees over all loops and codes, and the startup bench at tt settles in 9.15 us with the oscillator running. In the signoff run of 20 Dec 2026, with the shorter OTA loads of the note on output common modes cycling at ss_cold, the worst margin over all loops and codes was 54.8 degrees (ff_cold) and the start-up settled in 3.7 to 5.8 us at every corner.
