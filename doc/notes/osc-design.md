# Relaxation oscillator

The oscillator is a copy of the filter's cross OTA (nelif_ota, n = 19) integrating onto half of a filter node's capacitance: 1.91 pF floating as two swapped-plate MIMs and 0.5 pF from each side to ground, with its own detector (nelif_cmd). Switches driven by the comparator apply ±Vd to the OTA input, and the comparator reverses the drive when the integrator's positive side reaches a threshold tap. The oscillator runs at ω_x·Vd/(2·Vh), where ω_x is the cross OTA's gm over a filter node's capacitance, so the loop's 4 MHz puts the filter centre at 2 MHz when the ratio and the delay are right.

| Block | Cell | Contents |
|---|---|---|
| integrator | nelif_osc | nelif_ota n = 19, half-node MIMs, nelif_cmd, estimated wire loads |
| ladder | nelif_osc | 22 equal rppd units on a 4.5 uA source and sink from nelif_bias, centred on vcm |
| drive and threshold switches | nelif_osc | transmission gates of equal NMOS and PMOS area on q and qb |
| comparator | nelif_comp | one input pair, four resistor-loaded stages, a current comparator, output inverters, hold capacitor |
| comparator bias | nelif_cgm | beta multiplier on an rppd resistor, tail diode, start-up |

## Drive and thresholds

The ladder runs from ladtop through 3 + 8 units to vcm and on through 8 + 3 units to ladbot, so Vd (between the inner taps) and the thresholds (the ends, against vcm) are ratios of equal units. The drive taps are about 1.5 kOhm. Unequal segments moved the ratio by 1.8% between ss and ff through the rppd heads, so every segment is one unit of about 190 Ohm (w = 4 um, l = 2.6 um, 10 um2 for matching).

The comparator compares the integrator's positive side against a reference gate, ref, that the comparator's own outputs switch to ladtop while the ramp rises and to ladbot while it falls. One input pair sees both trip points, so its offset, and that of every later stage, moves both alike and leaves the swing, and so the period, unchanged. The integrator's common mode sits about 19 mV below vcm at tt for the same reason it does no harm.

The number of outer units was chosen so that the tuned centre at tt lands on 2.00 MHz with the reversal delay included; the drive and threshold ratio is therefore 8/11 rather than the ideal 0.64.

## Large-signal gm and Vd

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

## Comparator

Four stages of NMOS pairs on rppd loads (27 kOhm) give about 80 before a symmetrical OTA turns the difference into a current; that current swings the output node, high, which rests at neither rail only at balance and so needs no level matched to the inverters. Two inverters make outp (q) and one more makes outn (qb) from it. A 10 fF capacitor from outp back to high holds each decision for about 1 ns while the switches kick ref and the OTA inputs; it leaves no static hysteresis. The first stage is cascoded, so that its swing stays off ref.

The tails copy a diode fed from nelif_cgm, a beta multiplier (K = 4, 12 kOhm of rppd) whose unit runs near weak inversion, so that its gm follows 1/R and its current T/R. The tails sit in moderate inversion: the first stage's input is at vcm, which leaves its tail about 0.1 V at ss_cold, and a strong-inversion tail starved there. The start-up injects into the core while the bias block's 0.25 uA sink (ib_cmp) holds the sense node low, and the core's own copy lifts it once it runs.

## Results

The osc bench runs the oscillator with its bias blocks at code 64 for 4 us and measures the periods after 3 us. The delay runs from the ramp's crossing of its threshold, extrapolated from the ramp 4 mV and 2 mV short of the tap, to the extremum of the differential ramp, and is the mean of the two reversals, since the comparator's offset moves them in opposite directions (`signoff sim`, osc bench, each corner, 20 Dec 2026; 71 to 79 s of CPU a corner).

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

The osc bench was run once at crossed corners outside CI, from a scratch copy of the configuration with six more corners (`signoff sim`, 20 Dec 2026). Passives are the kit's best-case (bcs) or worst-case (wcs) set.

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

The startup bench at tt settled in 3.76 us, with the oscillator's fifth edge at 3.67 us (`signoff sim`, tt, 20 Dec 2026). The dac bench at tt, which holds the comparator's outputs for its operating points, solved all 128 codes and gave a largest step of 0.757% and a range margin of 36.69% (`signoff sim`, tt, 20 Dec 2026). The cmfb bench stopped before simulating, because it splits the detector's feedback net at a wire load, xwfb, that nelif_cmd no longer holds. The tuned bench stopped in its trim search; the loop, hd3 and power benches were not run. Only the osc bench ran at the other corners.
