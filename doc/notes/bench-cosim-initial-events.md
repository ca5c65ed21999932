# Logic inputs unknown in co-simulation

## Failure

In the loop bench the logic took the forced code but never stepped after the
release: four windows ended with the count unknown (X) in Icarus. rst_n is low
from time 0 and only rises at 2 us, and d_cosim passes an input to Icarus only
when it changes, so the logic saw rst_n as X, then 1. Its flops never saw a
reset edge, and the oscillator counter stayed X. The co-simulation check of
the wrapper had passed because its ideal oscillator started during reset. A
test pin tied off for the whole run would stay X the same way.

## Fix

The wrapper inverts every input for the first 10 ns (an XOR with an initial
pulse), so each input gets an event that carries its real level, and rst_n
gives the logic a falling edge at 10 ns.
