# ngspice session hangs on a parameter error

## What failed

A session deck with an undefined parameter never returned from `meas::spice_open`. In pipe mode (`ngspice -p`) a numparam error makes ngspice print `Numparam expansion errors: Run Spice anyway? y/n ?` and read an answer from stdin. Any answer other than y or n repeats the question. Our own command and the echo of the marker were taken as answers, after which ngspice waited for input and the reader waited for the marker. The same happens when `alterparam` sets an expression that does not evaluate and the next `reset` re-reads the netlist.

## Fix

The session reader no longer blocks in `gets`. It collects output through a readable event and splits lines itself, so that a question without a newline is also seen. On any line that ends in `y/n ?` it answers `n`, and ngspice then exits with `ERROR: fatal error in ngspice, exit(1)`. The command fails at the end of file with the `Undefined parameter` lines in its message, and the session is marked as ended.

Both cases are covered: session-2.4 in the tests opens a deck with an undefined parameter, and a bad `alterparam` followed by `reset` was run once outside the tests and ended the same way.
