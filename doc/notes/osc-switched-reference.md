# Switched-reference oscillator (second attempt, not in the macro)

## Failure

The second attempt at an oscillator that tracks the filter over corners and mismatch was built and simulated, but it is not in the macro. Its trim searches and the start-up bench stopped on 'timestep too small, trouble with node iref' at the first comparator trips: the tuned bench at ff_cold failed with each of its four numerical settings at 2.4 to 2.7 us, and the start-up bench at ff_cold at 3.0 us (`signoff sim`, 20 Dec 2026, with the reference's decoupling MIM in place). With trtol = 1 the searches ran through, at about 1 minute of CPU a code at tt against about 30 s with the first cut's oscillator, which would have put the CI run past its time. Its figures also missed the targets it was built for. The macro keeps the first cut's oscillator, and the netlists of this attempt are in the project's history at the merge of the oscillator work on 20 Dec 2026.

## Design

- A copy of the filter's cross OTA (nelif_ota, n = 19) on half of a filter node's capacitance, built like the filter's nodes, with its own detector.
- A ladder of 22 equal rppd units (w = 4 um, l = 2.6 um, about 190 Ohm) on a 4.5 uA source and sink, centred on vcm, with drive taps near 1.5 kOhm. Unequal segments had moved the ratio by 1.8% between ss and ff through the rppd heads.
- One comparator input pair whose reference gate the comparator's own outputs switch between the two threshold taps, so that its offset moves both trip points alike. Four rppd-loaded stages, a current comparator, inverters and a 10 fF hold capacitor.
- A beta multiplier on 12 kOhm of rppd (K = 4) for the comparator's tails, with a start-up that senses through a 0.25 uA sink from nelif_bias. The tails sit in moderate inversion, since the first stage's tail has about 0.1 V at ss_cold.

## Drive level

The loop tunes the OTA's current at ±Vd while the filter runs on its small-signal gm, so Vd was chosen from a dc sweep of the n = 19 OTA alone (nelif_bias, nelif_dac, nelif_vcm, nelif_casbias; inputs at vcm ± Vd/2, outputs held at vcm), at each corner's expected lock code. The compression is 1 − I(Vd)/(gm0·Vd), in percent (ngspice dc sweeps outside signoff, 20 Dec 2026, on the OTA with its replica scaled in parallel; the sweep before that change agreed within 0.01%).

| Corner | Code | gm0 (uS) | 10 mV | 13.7 mV | 15 mV | 20 mV | 40 mV |
|---|---|---|---|---|---|---|---|
| tt | 69 | 56.3 | 0.13 | 0.26 | 0.31 | 0.54 | 2.16 |
| ss_cold | 94 | 67.2 | 0.16 | 0.30 | 0.36 | 0.64 | 2.52 |
| ss_hot | 126 | 63.7 | 0.06 | 0.11 | 0.13 | 0.23 | 0.94 |
| ff_cold | 13 | 50.3 | 0.31 | 0.59 | 0.71 | 1.27 | 4.96 |
| ff_hot | 52 | 48.7 | 0.12 | 0.22 | 0.26 | 0.46 | 1.85 |
| spread | | | 0.25 | 0.48 | 0.58 | 1.03 | 4.02 |

Vd is 13.7 mV at tt, where the spread over the corners is 0.48%. The ladder current comes from the 10 uA reference, so Vd follows the rppd corner (12.2 mV at ff_cold, 15.1 mV at ss_hot), which the table's spread covers.

A smaller Vd costs mismatch. The OTA's input offset slows the ramp by 1/(1 − (Vos/Vd)²), which no loop sees, since the filter runs on gm alone. Over seeds 1 to 20 at tt (same sweep deck at code 64, mismatch on) the OTA's offset had a sigma of 0.96 mV and a largest value of 1.99 mV. At Vd = 13.7 mV that gives 0.64% of period sigma, 0.56% of mean slowdown and 2.2% in the worst seed; at 15 mV it would be 0.53% of sigma, with the compression spread over 0.5%.

## Results

The attempt's oscillator bench, a plain deck, ran the oscillator with its bias blocks at code 64 for 4 us and measures the periods after 3 us. The delay runs from the ramp's crossing of its threshold, extrapolated from the ramp 4 mV and 2 mV short of the tap, to the extremum of the differential ramp, and is the mean of the two reversals, since the comparator's offset moves them in opposite directions (`signoff sim`, osc bench, each corner, 20 Dec 2026; 71 to 79 s of CPU a corner).

| Corner | Period (ns) | Delay (ns) | Overshoot up (mV) | Overshoot down (mV) |
|---|---|---|---|---|
| tt | 256.6 | 4.45 | 1.13 | 1.13 |
| ss_cold | 278.6 | 7.72 | 1.47 | 1.64 |
| ss_hot | 343.9 | 6.15 | 1.05 | 1.15 |
| ff_cold | 187.1 | 3.38 | 1.33 | 1.26 |
| ff_hot | 242.6 | 3.22 | 1.15 | 1.03 |

The delay misses the 1.5 ns of the project row at every corner, and its spread is 4.5 ns against 0.6 ns. The reasons are in the note on the oscillator's reversal delay.

The tuned bench did not complete (see the note on the trim search's time step), so the tuned centre was estimated at each corner's lock code of the first cut: the filter centre from an .ac of the biquad with its bias blocks, scaled by 4 MHz over the oscillator's frequency from a transient of the oscillator alone at the same code. The estimate leaves out the loop's dead band and code step (0.8%) and the small difference between the lock code and the code simulated (runs outside signoff, 20 Dec 2026).

| Corner | Code | Oscillator (MHz) | Filter centre (MHz) | Tuned centre estimate | Tuned bandwidth estimate (MHz) |
|---|---|---|---|---|---|
| tt | 69 | 4.011 | 1.996 | −0.5% | 1.085 |
| ss_cold | 94 | 4.187 | 2.232 | +6.6% | 1.188 |
| ss_hot | 126 | 3.887 | 2.053 | +5.6% | 1.194 |
| ff_cold | 13 | 4.165 | 1.976 | −5.1% | 0.980 |
| ff_hot | 52 | 3.904 | 1.898 | −2.8% | 1.024 |

The ladder's outer units were trimmed on the tt row. The centre misses 4% at ss_cold, ss_hot and ff_cold, and the bandwidth misses 1.166 MHz at ss_cold and ss_hot. The delay explains roughly +4% at ss_cold and +2.5% at ss_hot; the rest sits between the filter and its copy and was not traced.

That bench was run once at crossed corners outside CI, from a scratch copy of the configuration with six more corners (`signoff sim`, 20 Dec 2026). Passives are the kit's best-case (bcs) or worst-case (wcs) set.

| Corner | Process | Passives | Temperature (C) | vdd (V) | Period (ns) | Delay (ns) |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | 85 | 1.08 | 254.9 | 3.82 |
| ss_cold_high | ss | wcs | −40 | 1.32 | 249.5 | 5.10 |
| ss_bcs_cold | ss | bcs | −40 | 1.08 | 227.9 | 6.81 |
| ss_bcs_hot | ss | bcs | 85 | 1.08 | 142.4 | 5.30 |
| ff_wcs_cold | ff | wcs | −40 | 1.32 | 228.6 | 4.14 |
| ff_wcs_hot | ff | wcs | 85 | 1.32 | 296.5 | 3.94 |

At ss_bcs_hot the oscillator does not work as it should: the reversals are 129 ns apart, but the output has extra edges, so the bench reads 142 ns instead of about 258 ns. The comparator still chatters at one of its trips there, and a loop would count it double.

Mismatch was run on the oscillator alone with its bias blocks at tt and code 64, with the kit's mismatch libraries and ngspice seeds 1 to 20, 4 us each (runs outside signoff, 20 Dec 2026). The period had a mean of 259.7 ns, a sigma of 3.70 ns (1.42%) and a range of 254.0 to 265.5 ns, against 1% of sigma aimed at. Every sample is slower than or within 1% of the nominal 256.6 ns, as the OTA offset's term predicts, and the slowest is 3.5% above it. The share of each device group has not been separated yet; the OTA offset's share at Vd = 13.7 mV is about 0.64% by the sweep above.

At tt the comparator and its bias draw 132 uA (158 uW) in an operating point of the comparator alone, and the ladder 4.5 uA plus its 1 uA feed, so the oscillator's share is about 165 uW, above the 75 to 150 uW allowed for it. The tails carry 18 to 20 uA against the 15 uA that their ratio to the tail diode sets, because their drains sit higher. The oscillator deck with its bias blocks at tt, code 69, draws 209.2 uW against 113.6 uW with the first cut's oscillator, comparator and bias block (both with the present OTA, runs outside signoff, 20 Dec 2026), so the macro's power would rise from 241 uW to about 337 uW. The power bench was not run.

## Other benches

The startup bench at tt settled in 3.76 us, with the oscillator's fifth edge at 3.67 us (`signoff sim`, tt, 20 Dec 2026). The dac bench at tt, which holds the comparator's outputs for its operating points, solved all 128 codes and gave a largest step of 0.757% and a range margin of 36.69% (`signoff sim`, tt, 20 Dec 2026). The tuned bench stopped in its trim search; the loop, hd3 and power benches were not run. Only the oscillator bench ran at the other corners.

Over seeds 1 to 20 at tt (oscillator alone at code 64, outside signoff) the period sigma was 1.42% (254.0 to 265.5 ns against 256.6 ns), against 7.3% for the first cut and a target of 1%. The comparator with its bias drew about 132 uA at tt, so the oscillator took about 165 uW against the 150 uW set aside for it.

## Causes

At 4 MHz and Vd = 13.7 mV the positive side of the integrator crosses its threshold at 0.18 mV/ns, so the comparator must build about 0.3 V from a few hundred microvolts. Its four resistor-loaded stages add up to a gain near 80 with 0.3 ns each of R·C delay (1.2 ns at tt), and the current comparator and inverters need 1 to 1.5 ns more. The drive switches and the OTA add 0.9 ns at tt.

The front stages follow the passives as planned: in an earlier version of the same stages their delay moved from 1.19 ns at tt to 1.45 ns at ss_cold and 0.98 ns at ff_hot (comparator alone, ramp input). The rest does not. The constant-gm current falls to about 60% of its tt value at ss_cold while the current comparator, the inverters and the switches run at 1.08 V and −40 C, so the comparator's output changed 4.1 to 4.7 ns after the crossing there, against 2.3 to 2.7 ns at tt (oscillator alone at the lock codes). The switches and the OTA doubled as well (0.9 to 1.8 ns).

The delay explains roughly +4% at ss_cold and +2.5% at ss_hot. The rest of the corner error, about 3% at ss_cold and ss_hot and −5% at ff_cold, is between the filter and its copy and was not traced. It has the sign of the first cut's untraced part at ss_cold.

Tried on the comparator alone (ramp input, outside signoff): three to five stages, 10 to 20 uA a stage, smaller pairs, a constant-gm core in strong and in near-weak inversion, a mirror-loaded or a common-source conversion stage and a self-biased inverter. At the allowed power the best tt delay was about 2.5 ns and every version doubled at ss_cold.

The single comparator pair chattered at first: the switches kicked its reference by 13 to 27 mV for 0.1 ns while the ramp crossed at 0.18 mV/ns. Transmission gates of equal NMOS and PMOS width, 0.2 pF on the reference, 0.5 pF on each threshold tap, q and qb from one inverter path and the hold capacitor stopped it at the five corners, but not at ss with best-case passives at 85 C and 1.08 V.

Not found. The search's transient uses a 10 ns largest step. A deck of the oscillator alone with its bias blocks at code 93 and the same step stops the same way at the first comparator trip, within 10 s of CPU; with a 0.25 ns largest step it runs. It stops with the first cut's oscillator, comparator and bias block as well (at 2.42 us), so the fault is not new with this oscillator, although the first cut's searches got through on a retry in 11 of 30 cases.

Tried on the short deck, each still stopping: without the hold capacitor, without the ref capacitor, without the threshold tap capacitors, with 0.8 pF more on iref, with the comparator's start-up sink and the ladder's source and sink as ideal sources (then the trouble node was ibcmp), and with the constant-gm core replaced by a fixed gate voltage (then the trouble node was ladbot). Of the numerical settings, reltol = 5e-5 reached 7.1 us and trtol = 1 ran the whole 10 us; cshunt = 1e-14, reltol = 2e-4 and maxord = 2 stopped at the first trip.

## Next

The tracking needs the delay spread cut to 0.6 ns without the time-step stops. Ways not tried: a conversion stage biased from a current that does not fall at cold, comparing the integrator differentially (twice the slope) with the single reference side kept, and a lead in the threshold path that scales with the same R·C.
