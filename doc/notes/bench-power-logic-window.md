# Logic supply current over a window

## Failure

The power bench is meant to average the vddd current of the mapped
tune_ctrl over one whole 32 us window. The mapped netlist is about 3,000
transistors of kit cells, and on one ngspice thread a whole window ran for
more than 75 CPU minutes without finishing, far past the bench's budget. A
first shortening to 4 us of simulated time with reltol=1e-3 stopped on
'timestep too small' at 2.54 us, at the oscillator input, and the average
came out over half a microsecond.

## Fix

The logic run keeps the project's reltol=1e-4 and runs 3.05 us: reset ends
at 1.5 us, and the current is averaged from 2 to 3 us, one reference cycle
and four oscillator cycles of steady counting at code 64. The bench checks
that the run reached 3.04 us. The window's last edge, where the count is
compared and the code updated, falls outside that stretch, so the logic's
figure is an estimate. The README states this beside the power figure, which
meets its limit by a wide margin (the logic is under 2% of the total).
At tt (signoff sim power) the estimate is 3.76 uA against 196.9 uA of the
analog macro, and the bench took 15.6 minutes.
