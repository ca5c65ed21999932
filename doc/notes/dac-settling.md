# DAC settling after a code step

Every PMOS cell of the DAC array shares one gate line, the ib node, which is a diode-connected node of about 1 uA with several picofarads of gate capacitance on it.

## Failure

In the first version each binary bit was switched off by an NMOS switch in its output. At the step from code 63 to 64 five bits turn off at once. Their drains rose from vbn to vdd, and the drain-to-gate capacitance of their lower PMOS fingers kicked the ib line up. Every cell, the base included, then delivered less current for a few hundred nanoseconds. iu fell 13% below its final value, and settling to 1% of the step took 4.1 to 4.5 us at tt, against the 4 us wanted.

## Fix

Each bit is now steered between vbn and a dump diode (one tail finger) and is never switched off. The drains stay within about 0.1 V of vbn, so the ib line sees almost no kick. The dip at 63 to 64 is now about 6% and settling takes 0.9 to 2.1 us at tt and at most 2.4 us over the corners. The cells draw their full current at every code, which adds 31 units (1.6 uA) at low codes and leaves the supply current of bias and DAC near 18 uA.
