# DAC diode fingers against the tail finger

The DAC sets iu through a diode on vbn whose fingers must track the OTA tail finger (w=2u l=3u) over every corner. The diode current is about four times smaller than the tail current it sets, so each diode finger must have a quarter of the tail finger's W/L.

## Failure

The first choice was a quarter-width finger (w=0.5u l=3u). We swept both devices at equal gate voltage, drain at 0.3 V, at the five corners. The current ratio of tail to quarter finger was 4.15 at tt, but 3.3 at ff_cold and ff_hot and 5.7 to 6.0 at ss_cold. The narrow-width effect moves the threshold of the 0.5u finger differently from the 2u finger. A 1.8:1 spread over corners in the DAC gain would use up more than the tuning range has to spare.

## Fix

Each diode finger is now a stack of four tail fingers in series with a common gate. It behaves as one device of W/L 2/12 made of the same geometry as the tail, so its ratio to the tail finger is 4.03 to 4.08 over the five corners when diode-connected. The cost is four times the gate area of the quarter-width finger, which roughly doubles the capacitance on vbn. The settling figures in the DAC testbench include it.
