# alterparam takes one parameter

## Failure

The tuned bench gave identical results at codes 71 and 73. ngspice's
alterparam applies only the first assignment of a line, so only b0 followed
the code.

## Fix

The benches now change the code with alter on the bit sources (bench::code_alters), one command a bit, which also keeps the last operating point as the starting guess.
