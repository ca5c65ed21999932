# DAC quarters scaled at ff_cold

The DAC law is iu ∝ ((B + n) / k)^0.955 in each quarter of the code range, with n the five binary bits, B the base units and k the diode fingers that d6 d5 select. The largest step in Hz inside a quarter is its first one, 1/B of the current times the centre's exponent, and the boundary step is set by the ratio of the finger counts. The step limit is a share of 2.00 MHz, so each step counts at the corner where the centre at that code runs highest, which is ff_cold for every code.

## Failures

The first cut had B = 78 in every quarter and 82, 58, 41 and 29 fingers, chosen at tt. The dac bench after the OTA replica change of 20 Dec 2026 gave:

| Corner | max_step_pct | From code | range_margin_pct | f0 (MHz) | f127 (MHz) |
|---|---|---|---|---|---|
| tt | 0.758 | 96 | 36.7 | 1.252 | 2.734 |
| ff_cold | 0.995 | 96 | 10.6 | 1.789 | 3.764 |
| ff_hot | 0.802 | 96 | 33.1 | 1.338 | 2.880 |
| ss_cold | 0.732 | 96 | 32.5 | 1.199 | 2.649 |
| ss_hot | 0.589 | 96 | 3.1 | 0.922 | 2.062 |

The CI run before that change gave 1.005% at ff_cold from code 96 and 3.65% of margin at ss_hot. tt crossed 2.00 MHz near code 70.

Two limits met in the top quarter. At ff_cold its first step was already at the limit, so the quarter could not be raised. At ss_hot the same quarter ends 3.1% above 2 MHz, and the extracted core will lower the centre by about another 1.5%. With one base for every quarter, the top of the range at ss_hot is tied to the first step of the top quarter at ff_cold, and no choice of finger counts or reference frees both.

## Fix

The upper half now has a finer unit. A group of 12 units, steered by d6 between vbn and the dump like the bits, makes the base 70 units below code 64 and 82 above it. The diode has 83, 57, 46 and 33 fingers, and the reference 22 units instead of 26, so every cell carries 18% more current. The values come from a search over the measured centre against tail current at ff_cold, ss_hot, ff_hot and tt, which held every step under 0.965% and tt's crossing of 2.00 MHz at or below code 61, and maximised the smaller of the two end margins.

| Corner | max_step_pct | From code | range_margin_pct | f0 (MHz) | f127 (MHz) |
|---|---|---|---|---|---|
| tt | 0.735 | 96 | 35.4 | 1.293 | 2.828 |
| ff_cold | 0.965 | 32 | 7.79 | 1.844 | 3.886 |
| ff_hot | 0.781 | 96 | 31.1 | 1.379 | 2.981 |
| ss_cold | 0.708 | 32 | 36.9 | 1.239 | 2.738 |
| ss_hot | 0.573 | 96 | 6.81 | 0.952 | 2.136 |

tt now crosses 2.00 MHz between codes 60 and 61, ff_cold between 9 and 10 and ss_hot between 112 and 113, taken from the law and the measured centres on either side. ff_cold and ss_hot keep 7.8% and 6.8% of range margin on the schematic. The extracted core lowers every centre, which widens ff_cold's margin and narrows ss_hot's, to about 5.3% if it takes the expected 1.5%.

These are dac bench runs with signoff sim on 20 Dec 2026. The supply current of bias and DAC rose from 16.5 to 17.5 uA at tt (bias_dac_check, 20 Dec 2026), and vbn settles after the steps from codes 31, 63 and 95 within 2.5 us at the five corners (2.47 us at ss_hot from code 31, bias_dac_check with the corner's models).

## On the drawn core

The extracted core lowered every centre by about 2.8% against the schematic with its wire-load estimates, more than the 1.5% expected, and ss_hot kept 4.48% of range margin (dac bench, ss_hot, extracted core, `signoff sim`, 20 Dec 2026). The reference now has 21 units instead of 22, which raises the whole law by 4.8% of current and the centres by about 2.8%. On the extracted core the dac bench then gave a range margin of 6.78% at ss_hot and 7.43% at ff_cold, and a largest step of 0.950% at ff_cold (`signoff sim`, 20 Dec 2026).
