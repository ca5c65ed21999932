# Time reversals between ngspice and Icarus

## Failure

The loop bench runs tune_ctrl in Icarus through d_cosim. Once the logic
stepped, its runs printed lines such as

    Error: time reversal (7.865784e-06->7.86577645e-06) in Icarus Shim VPI!

and the session runner stopped the bench on them as ngspice errors. They come
just before "XSPICE time is behind vtime": ngspice had passed an edge to
Icarus at the end of a time step, then rejected the step and solved it again
with a shorter one, so the next call reached Icarus a few picoseconds in its
past. Icarus keeps the edge at the earlier time and goes on.

## Fix

The session runner leaves out of its error list a reversal of less than 1 ns,
with a test of one reversal of picoseconds and one of a microsecond. An edge
placed up to 1 ns early against the 4 MHz reference (250 ns) and the
oscillator (about 500 ns) moves no count. A larger reversal, or one that
can't be parsed, is still an error. The first loop run at tt with the fix
printed three reversals, of 1.3, 7.1 and 7.9 ps.
