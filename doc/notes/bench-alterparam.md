# alterparam takes one parameter

## Failure

The tuned bench gave identical results at codes 71 and 73. ngspice's
alterparam applies only the first assignment of a line, so only b0 followed
the code.

## Fix

bench::alterparams sends one alterparam command per bit.
