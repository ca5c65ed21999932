# Trim search restarted at the wrong code

## Failure

When ngspice stops a trim search on 'timestep too small', the search opens a
new session and starts again at the last code it counted. In a tuned run at
tt the second restart began at code 68 and counted 123.33, the count of code
64, where the first session had counted 127.18 at code 68. The deck's code
sources start at 64, and the restart only recorded the new code without
setting it, so the first window of every restarted session counted code 64
under another code's name. The locked codes came out right in that run only
because the search then stepped to code 67, which it set correctly.

## Fix

A search session sets the code sources to its starting code with alter
before the transient starts.
