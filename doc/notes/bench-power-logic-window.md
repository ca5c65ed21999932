# Logic supply current over a window

## Failure

The power bench is meant to average the vddd current of the mapped
tune_ctrl over one whole 32 us window. The mapped netlist is about 4,900
transistors of kit cells (400 cells), and on one ngspice thread a whole window ran for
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

## Second failure

The reference domain of tune_ctrl leaves reset at the second clk_ref edge after rst_n rises. With reset ending at 1.5 us and clk_ref rising on whole microseconds, that edge was at 3 us, so the average from 2 to 3 us held the oscillator domain counting but the reference domain still in reset.

## Second fix

rst_n now rises at 0.5 us, so the reference domain leaves reset at 2 us. The current is averaged from 2.05 to 3.05 us, which holds the first active clk_ref edge (3 us) and four oscillator edges, and the run ends at 3.1 us. Two shorter sequences, with rst_n at 20 ns and clk_ref at 50 or 100 ns, both stopped on 'timestep too small' at 1.04 us, at the fifth oscillator edge after reset (at clk_ref and at osc), with the project's options; the sequence above ran through at tt in 844 s outside signoff (20 Dec 2026), with a logic current of 3.92 uA. A run that stops starts again with trtol 1. A 1 us run of the mapped netlist took 2,988 Newton iterations and 214 s of transient, about 72 ms an iteration for the 4,900 transistors.
