# Trim search stopped at iref with the new oscillator

## Failure

The tuned bench at tt (`signoff sim signoff/nelif.toml tuned --corner tt --samples 0`, 20 Dec 2026) stopped on 'timestep too small, trouble with node "iref"' with each of its four numerical settings, at 3.4 to 15.1 us, after counting codes 64, 84 and 89 (110.0, 123.0 and 125.8). No centre, bandwidth or noise figure came out, at tt or elsewhere.

## Cause

Not found. The search's transient uses a 10 ns largest step. A deck of the oscillator alone with its bias blocks at code 93 and the same step stops the same way at the first comparator trip, within 10 s of CPU; with a 0.25 ns largest step it runs. It stops with the first cut's oscillator, comparator and bias block as well (at 2.42 us), so the fault is not new with this oscillator, although the first cut's searches got through on a retry in 11 of 30 cases.

Tried on the short deck, each still stopping: without the hold capacitor, without the ref capacitor, without the threshold tap capacitors, with 0.8 pF more on iref, with the comparator's start-up sink and the ladder's source and sink as ideal sources (then the trouble node was ibcmp), and with the constant-gm core replaced by a fixed gate voltage (then the trouble node was ladbot). Of the numerical settings, reltol = 5e-5 reached 7.1 us and trtol = 1 ran the whole 10 us; cshunt = 1e-14, reltol = 2e-4 and maxord = 2 stopped at the first trip.

## Fix

Not fixed. The threshold tap capacitors were kept, since they also hold the thresholds against the switches' charge.
