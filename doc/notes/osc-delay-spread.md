# Oscillator reversal delay and corner tracking

## Failure

The reversal delay, from the ramp's crossing of its threshold to the OTA's output current reversed, is 4.45 ns at tt and spreads from 3.22 ns (ff_hot) to 7.72 ns (ss_cold) at code 64 (osc bench, `signoff sim` at each corner, 20 Dec 2026), against about 1.5 ns at tt and a spread of at most 0.6 ns. The tuned centre, estimated from the oscillator alone and an .ac of the filter at each corner's lock code, is +6.6% at ss_cold, +5.6% at ss_hot, −5.1% at ff_cold and −2.8% at ff_hot, against 4% (runs outside signoff, 20 Dec 2026; the table is in the oscillator's design note).

## Cause

At 4 MHz and Vd = 13.7 mV the positive side of the integrator crosses its threshold at 0.18 mV/ns, so the comparator must build about 0.3 V from a few hundred microvolts. Its four resistor-loaded stages add up to a gain near 80 with 0.3 ns each of R·C delay (1.2 ns at tt), and the current comparator and inverters need 1 to 1.5 ns more. The drive switches and the OTA add 0.9 ns at tt.

The front stages follow the passives as planned: in an earlier version of the same stages their delay moved from 1.19 ns at tt to 1.45 ns at ss_cold and 0.98 ns at ff_hot (comparator alone, ramp input). The rest does not. The constant-gm current falls to about 60% of its tt value at ss_cold while the current comparator, the inverters and the switches run at 1.08 V and −40 C, so the comparator's output changed 4.1 to 4.7 ns after the crossing there, against 2.3 to 2.7 ns at tt (oscillator alone at the lock codes). The switches and the OTA doubled as well (0.9 to 1.8 ns).

The delay explains roughly +4% at ss_cold and +2.5% at ss_hot. The rest of the corner error, about 3% at ss_cold and ss_hot and −5% at ff_cold, is between the filter and its copy and was not traced. It has the sign of the first cut's untraced part at ss_cold.

Tried on the comparator alone (ramp input, outside signoff): three to five stages, 10 to 20 uA a stage, smaller pairs, a constant-gm core in strong and in near-weak inversion, a mirror-loaded or a common-source conversion stage and a self-biased inverter. At the allowed power the best tt delay was about 2.5 ns and every version doubled at ss_cold.

## Fix

Not fixed. The project row osc_reversal_delay (at most 1.5 ns) and the centre rows stand in the pending list. Ways not tried: a conversion stage biased from a current that does not fall at cold, comparing the integrator differentially (twice the slope) with the single reference side kept, and compensating the delay with a lead in the threshold path that scales with the same R·C.
