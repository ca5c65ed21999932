# vcm buffer phase margin

The vcm buffer is a two-stage Miller amplifier in unity feedback: an NMOS pair with a PMOS mirror load, a PMOS output device and a constant NMOS sink. Its output impedance up to 100 kHz is the open-loop output impedance divided by the loop gain, so the compensation trades phase margin against output impedance. The output current is what sets the best trade, and the 5 uA budget fixes it near 3.6 uA.

## Failure

The first cut had 0.6 pF of Miller capacitance with a nulling resistor near 1/gm of the output device (10 kOhm). The loop-gain bench gave 37 degrees at tt with 5 pF of load, and 28 degrees when the load pushes 2 uA into vcm, because the output device then runs at 1 uA and the output pole falls with its gm. A larger capacitor bought margin only by raising the output impedance above 2 kOhm at ss_hot.

## Fix

- The compensation resistor is 100 kOhm (rppd), which moves the zero into the left half-plane near 2.5 MHz, close to the unity-gain frequency, where it adds phase lead.
- The load mirror and the output device run in weak inversion (w=4u l=1u units) for more gm per current and a faster mirror pole.
- The divider runs at 0.25 uA, which leaves 3.6 uA for the output stage.

With 0.6 pF and 100 kOhm the phase margin is at least 50 degrees over the five corners, 1 and 5 pF of load and load currents of 0 and ±2 uA. The output impedance up to 100 kHz is 0.5 to 1.3 kOhm with no DC load.

## Open point

With 2 uA pushed into vcm the output impedance rises to 2.6 kOhm at ss_hot and 2.0 kOhm at ff_hot, because the class-A output device is left with 1.6 uA. Meeting 2 kOhm there needs about 1 uA more in the output stage or a class-AB output, and neither fits the 5 uA budget as it stands.
