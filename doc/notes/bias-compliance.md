# Bias sink compliance at 0.25 V

The sinks of nelif_bias are self-cascode units: a lower finger w=1u l=4u and an upper finger of 16 times its W/L on the same gate. The upper finger holds the lower drain near 0.1 V, which leaves room for the sink to work down to 0.25 V without a cascode bias branch.

## Failure

The first unit had a short upper finger (w=4u l=1u). A DC sweep of a 2 uA output at the five corners moved the current by 3.1 to 4.3% between 0.25 V and 0.6 V, and by 1.8 to 2.4% between 0.6 V and 1.0 V, against the 2% allowed. The upper finger's own drain-induced barrier lowering set the output resistance, not its gain.

## Fix

The upper finger is now w=12u l=3u, with the same 16:1 W/L ratio. Sweeps of upper lengths of 2, 3 and 4 um at tt, ss_cold and ff_hot gave 1.0 to 1.4%, 0.5 to 0.9% and 0.4 to 0.7%, and we took 3 um. Over the five corners the sinks now stay within 0.54 to 0.92% of their current at 0.6 V from 0.25 V to vdd. The ladder source (PMOS units, 0.5 uA, upper finger w=12u l=3u) stays within 0.2% down to vdd - 0.35 V.
