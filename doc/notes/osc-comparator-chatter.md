# Oscillator comparator chatter

## Failure

With the single comparator pair and switched reference, the comparator output toggled two or three times within 1 to 7 ns at a trip, so the oscillator output carried extra edges. At tt, code 69, every rising trip had a 1.4 ns pulse; at ss_cold and ff_hot, code 64, both trips did, and the period read 133 to 164 ns instead of about 280 ns (oscillator alone with its bias blocks, ngspice outside signoff, and the osc bench under `signoff sim` at ss_cold and ff_hot, 20 Dec 2026).

## Cause

Near a trip the comparator is still linear, with a gain of a few thousand and about 1 ns of response, while the ramp crosses at 0.18 mV/ns. Anything that moves ref or the integrator by millivolts for a fraction of a ns while q and qb change reverses it. Three such kicks were found in the transients:

- The threshold switches had unequal NMOS and PMOS gates and q lagged qb by an inverter, which put 13 to 27 mV on ref for about 0.1 ns against the new decision.
- Separate inverter paths for q and qb left both high for about 1 ns at ss_cold. Every drive switch then kicked the OTA inputs the same way, and the integrator's common mode, which the comparator sees on intp, moved 9 mV.
- At ss_cold the 0.5 um threshold switches hardly conducted at vcm (0.63 V), so ref stayed at the old threshold for tens of ns after q changed.

## Fix

- Every switch is a transmission gate with equal NMOS and PMOS width, so the kicks of q and qb cancel, and wide enough to conduct at ss_cold (4 um on ref, 6 um on the drive).
- qb is the inverse of q through one inverter.
- ref carries 0.2 pF and each threshold tap 0.5 pF.
- A 10 fF capacitor from outp back to the comparator's output node holds each decision for about 1 ns; it adds no static hysteresis.

After these, the transients at tt, ss_cold, ss_hot, ff_cold and ff_hot (oscillator alone, 20 Dec 2026) show one edge per trip. The hold capacitor first had 25 fF, which also stopped the chatter but added 1.4 ns of delay at ss_cold.

The fix is not complete. At the crossed corner ss with best-case passives, 85 C and 1.08 V, the osc bench still reads extra output edges (142 ns against about 258 ns between reversals; scratch configuration with extra corners, `signoff sim`, 20 Dec 2026).
