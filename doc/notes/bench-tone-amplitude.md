# HD3 tone twice too large

## Failure

The first hd3 run gave -31.9 dBc with 308 mVpp at the output. The tone source
put 50 mV on each pin in antiphase, 200 mVpp differential.

## Fix

bench::source_tone takes the differential peak-to-peak voltage and puts a
quarter of it on each pin.
