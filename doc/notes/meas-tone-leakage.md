# Tone amplitude leaks from a stronger tone

## What failed

`meas::tone` first took an unweighted single-bin DFT over the whole periods of the requested frequency. On a synthetic record (0.1 V at 2 MHz, a third harmonic at -35 dBc, 10.6 periods at 1 ns) it returned 3.76 mV at 6 MHz against the 1.78 mV that is there, and 3.5 mV at 4 MHz where there is nothing. The 2 MHz tone does not complete whole periods in a window cut to 6 MHz or 4 MHz, so its rectangular side lobes land in the bin. `meas::hd3_dbc` was not affected because its window is cut to the fundamental, and the harmonics complete whole periods in it.

## Fix

The integrand is now weighted with a Hann window over the same whole periods. The weight has a mean of one, so the scale stays 2/T, and it is still exact for the offset and for every harmonic of the window frequency. Its first side lobe sits one bin away, which is where the offset falls when only one period fits, so a one-period window stays unweighted.

After the change the same record reads 1.775 mV at 6 MHz (0.2% low) and 28 uV at 4 MHz, which is the Hann side lobe of the 2 MHz tone ten bins away. The HD3 figure is -35.00 dBc for fractional, whole and one-period records.

Benches should still measure one tone per record where they can. A weak line next to a strong one that is a few bins away is not separated by any window of this length.
