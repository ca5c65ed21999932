# Output common modes cycling at ss_cold

## Failure

In the CI run of the first cut (20 Dec 2026), every bench that starts the filter from the supply ramp failed at ss_cold (1.08 V, -40 C): startup printed 100 us, hd3 printed -22.1 dBc with only 34 mVpp at the output, the loop bench passed -8.0 dB at +2 MHz, and the tuned and dac benches found no operating point at some codes. The AC benches at tt were unchanged.

A 40 us transient of the dac bench's deck (oscillator held, supplies ramped over 1 us, run outside signoff) shows why. At codes 64 and 94 the output common modes of I and Q never settle: they swing between 0.09 V and 1.02 V in antiphase, with a period near 2.5 us, while node 1 stays within 80 mV of vcm. Started from the operating point instead of the ramp, the same circuit at code 64 holds 0.611 V, and a 2 uA, 0.3 us kick into the I outputs dies away within 3 us. The point is stable; the cycle is a second, large-signal state that the ramp falls into. At tt, code 68, the ramp settles at 0.681 V.

## Cause

Each OTA's loads take their current from the CMFF replica through one diode, and the diode's load is the gates of all the load fingers. At l = 6 um the n = 19 cross-coupling OTA puts about 250 um2 of PMOS gate on that node, so the loads follow the replica only after a few hundred ns, and more slowly still when the replica current falls. At ss_cold the pair's sources sit 0.24 V above vss, so an input common mode 150 mV below vcm turns the pair and its replica off. The sequence seen in the transient: Q's outputs fall, the I-side cross-coupling OTA (inputs on Q) turns off, its loads keep sourcing current for a while and lift the I outputs to 1.0 V; when Q recovers, that OTA turns on before its loads come back and pulls the I outputs down to 0.1 V, which does the same to Q through the other cross-coupling OTA. The detectors can move each output by only 2 unit currents, far less than the lagging loads of a 19-finger OTA.

Doubling the detectors' current (tails, diodes, trims and bleeds at m = 2, scratch copy) settled code 64 but not code 94.

## Fix

The loads and the replica diode keep their W/L and their current but are half as wide and half as long (w = 0.5 um, l = 3 um a finger), a quarter of the gate area. The same ramped transient then settles at every case tried: ss_cold codes 0, 64, 94 and 127 (0.604 to 0.614 V), ss_hot code 126 (0.592 V), ff_cold codes 0 and 13, ff_hot code 51 and tt code 68. The tuned bench at tt with the change prints centre 0.97%, image rejection 34.85 dB, noise 77.75 nV/rtHz and bandwidth 1.105 MHz (signoff sim, tt, no mismatch), against 0.89%, 34.9 dB, 76.6 nV/rtHz and 1.104 MHz before. The shorter loads raise the OTAs' flicker noise and the loads' mismatch, which the noise row and the mismatch samples see.

In the signoff run of 20 Dec 2026 with the change, the startup bench settled in 3.7 to 5.8 us at every corner (5.83 us at ss_cold), and the loop bench at ss_cold passed +2 MHz with 7.57 dB and rejected the image by 34.72 dB. The hd3 bench at ss_cold gave -37.75 dBc with 232 mVpp at the output (`signoff sim`, after its time-step retries).
