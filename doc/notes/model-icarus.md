# Real-number model in Icarus 13

The model (model/) reads its table with SystemVerilog string handling and integrates the filter with real arithmetic, both in Icarus 13.0.

## Failure

- The table reader did not compile: Icarus has no `getc` method on strings. Indexing the string (`line[index]`) works.
- Every header line was refused. The reader split `centre_hz` into `cent` and `e_hz`: Icarus reads `"\r"` in a literal as the letter r, so the test for a carriage return matched every r. The white-space test now compares with the byte values 32, 9, 10 and 13.
- `$sscanf` refused an element of a string array as its input and a real array element as its output (vvp stopped at run time with "must be a register or a string" and "is not assignable"). The reader copies both through plain variables.
- The filter's fourth-order Runge-Kutta step, written out with its four stages, cost about 30 us of CPU a step in vvp. At 5 ns a step, 128 windows of lock from reset (4.1 ms) would have taken about 25 s, and the tone sweep of the model bench about as long.

## Fix

- The step of the filter is linear in its four node voltages and in the input at both ends of the step. When the code moves, the Runge-Kutta step is run once on each of the eight unit vectors, and every time step is then one product with that 4 by 8 map, about 15 us a step. The result is the same step to rounding.
- A filter that has never been driven stays exactly at rest, so it sleeps until an input or the code moves and then steps again on its own 5 ns grid. The bench's lock run from reset then costs only the oscillator's and clock's events.

On a table of round numbers (the self-test's), the model shows its centre within 0.01% and its gain within 0.2% of the table, and the model bench's run (lock from reset and 156 tones) takes about 2.5 s of CPU.
