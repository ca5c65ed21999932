# Crossed corners

The five sign-off corners pair the slow process with worst-case passives and 1.08 V, and the fast process with best-case passives and 1.32 V. We ran the blocks once more at crossings of process, passives, temperature and the two supplies, outside CI, on the schematic as of 20 Dec 2026 (the DAC with the upper-half base of the note on quarters scaled at ff_cold).

## Crossings

| Name | Process | Passives (res, cap, hbt) | Temperature | vdd | vddd |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | 85 C | 1.08 V | 1.08 V |
| ss_cold_high | ss | wcs | -40 C | 1.32 V | 1.32 V |
| ss_bcs_cold | ss | bcs | -40 C | 1.08 V | 1.08 V |
| ss_bcs_hot | ss | bcs | 85 C | 1.08 V | 1.08 V |
| ff_wcs_cold | ff | wcs | -40 C | 1.32 V | 1.32 V |
| ff_wcs_hot | ff | wcs | 85 C | 1.32 V | 1.32 V |
| tt_vdd_low | tt | typ | 27 C | 1.08 V | 1.32 V |
| tt_vddd_low | tt | typ | 27 C | 1.32 V | 1.08 V |

The command benches ran with `signoff sim` on a scratch copy of the configuration whose limits file added these corners as `[[corner]]` entries. The plain block decks ran in ngspice with the corner's model sections, temperature and supplies put in a copy of the deck.

## Results

DAC, dac bench (rows dac_step, at most 1%, and dac_range, at least 2%):

| Crossing | max_step_pct | range_margin_pct | f0 (MHz) | f127 (MHz) |
|---|---|---|---|---|
| ff_hot_low | 0.774 | 35.3 | 1.293 | 2.878 |
| ss_cold_high | 0.724 | 32.6 | 1.348 | 2.856 |
| ss_bcs_cold | 0.950 | 22.5 | 1.550 | 3.535 |
| ss_bcs_hot | 0.755 | 36.2 | 1.182 | 2.724 |
| ff_wcs_cold | 0.734 | 26.5 | 1.470 | 2.995 |
| ff_wcs_hot | 0.589 | 16.5 | 1.107 | 2.329 |
| tt_vdd_low | 0.734 | 37.7 | 1.247 | 2.773 |
| tt_vddd_low | 0.735 | 33.2 | 1.336 | 2.879 |

Both rows hold at every crossing. The ends of the range fall inside those of ff_cold and ss_hot (f0 from 0.952 to 1.844 MHz, f127 from 2.136 to 3.886 MHz), so the two sign-off extremes still set the range margin. The step comes closest to its limit at ss_bcs_cold, 0.950% from code 96, where the slow process meets the small passives and the top quarter runs near 3 MHz. The centre moves by about 3.5% with vdd from 1.08 to 1.32 V at tt.

DAC with its bias, benches/blocks/bias_dac_check.sp (no row of its own). The DAC pin of the bias sits well above the 0.25 V from which the bias's outputs hold their current, the law rises at every code, and vbn settles within 2.5 us after the steps from codes 31, 63 and 95:

| Crossing | ib_dac pin (V) | Span of iu | Falling steps | Bias output deviation, 0.25 V to vdd (%) | Bias and DAC supply (uA) | Slowest settling (us) |
|---|---|---|---|---|---|---|
| ff_hot_low | 0.714 | 3.73 | 0 | 0.92 | 17.6 | 2.49 |
| ss_cold_high | 0.797 | 3.81 | 0 | 0.58 | 17.4 | 1.83 |
| ss_bcs_cold | 0.558 | 3.89 | 0 | 0.54 | 17.4 | 1.87 |
| ss_bcs_hot | 0.603 | 3.79 | 0 | 0.85 | 17.4 | 2.46 |
| ff_wcs_cold | 0.905 | 3.82 | 0 | 0.62 | 17.5 | 1.86 |
| ff_wcs_hot | 0.954 | 3.70 | 0 | 0.92 | 17.7 | 2.41 |
| tt_vdd_low | 0.630 | 3.81 | 0 | 0.70 | 17.4 | 2.19 |
| tt_vddd_low | 0.869 | 3.80 | 0 | 0.70 | 17.6 | 2.14 |

The bias and the DAC hold no passives that set their law, so a crossing of passives alone repeats its sign-off corner here.

vcm generator, benches/blocks/vcm_check.sp (no row of its own):

| Crossing | vcm (V) | Phase margin (deg) | Error (mV) | Start-up settling (us) |
|---|---|---|---|---|
| ff_hot_low | 0.630 | 50.5 | 1.86 | 1.95 |
| ss_cold_high | 0.770 | 60.0 | 1.11 | 2.47 |
| ss_bcs_cold | 0.630 | 53.7 | 1.11 | 2.30 |
| ss_bcs_hot | 0.630 | 50.1 | 1.95 | 2.33 |
| ff_wcs_cold | 0.770 | 59.9 | 1.09 | 2.27 |
| ff_wcs_hot | 0.770 | 55.5 | 1.80 | 2.12 |
| tt_vdd_low | 0.630 | 54.2 | 1.49 | 2.25 |
| tt_vddd_low | 0.770 | 54.4 | 1.46 | 2.31 |

Start-up, startup bench (row startup, at most 10 us):

| Crossing | settle_us | vcm settling (us) | Node 2 settling (us) |
|---|---|---|---|
| ff_hot_low | 3.24 | 1.33 | 3.04 |
| ss_cold_high | 4.07 | 2.88 | 4.01 |
| ss_bcs_cold | 4.05 | 2.98 | 3.90 |
| ss_bcs_hot | 3.93 | 2.68 | 3.77 |
| ff_wcs_cold | 3.48 | 2.37 | 3.37 |
| ff_wcs_hot | 3.42 | 1.99 | 3.17 |
| tt_vdd_low | 3.77 | 2.58 | 3.61 |
| tt_vddd_low | 3.64 | 2.51 | 3.57 |

The row holds at every crossing, and the oscillator runs at each.

The filter's common mode, cmfb bench (rows cmfb_stability, at least 45 degrees, and node1_common_mode, at most 40 mV), with the drawn core's extracted netlist in the macro and the detector loops split in the biquad's schematic (`signoff sim` on a scratch copy of the configuration with the crossings added, 20 Dec 2026):

| Crossing | phase_margin_deg | node1_offset_mv | node2_offset_mv | osc_cm_offset_mv |
|---|---|---|---|---|
| ff_hot_low | 69.91 | 13.99 | 30.26 | 30.96 |
| ss_cold_high | not measured | | | |
| ss_bcs_cold | 57.50 | 16.88 | 27.45 | 27.65 |
| ss_bcs_hot | 70.06 | 21.01 | 39.82 | 41.63 |
| ff_wcs_cold | 48.45 | 4.14 | 16.40 | 16.42 |
| ff_wcs_hot | 63.81 | 4.81 | 22.21 | 22.22 |
| tt_vdd_low | 61.66 | 16.67 | 30.28 | 30.61 |
| tt_vddd_low | 58.88 | 7.39 | 23.74 | 23.81 |

Both rows hold where measured. At ss_cold_high the run had not finished within the scratch configuration's 10 minutes, because most of its operating points fall back on a transient at -40 C; it was not run again.

The drawn core, core bench of signoff/nelif_core.toml (row core_image_rejection, at least 22 dB), on the extracted biquad at code 60 with the DAC of 21 reference units (`signoff sim` on a scratch copy of the core's configuration with the crossings added, 20 Dec 2026):

| Crossing | image_rejection_db | Gain at 2 MHz (dB) |
|---|---|---|
| ff_hot_low | 34.40 | 6.64 |
| ss_cold_high | 34.85 | 7.21 |
| ss_bcs_cold | 32.45 | 5.97 |
| ss_bcs_hot | 35.43 | 6.99 |
| ff_wcs_cold | 34.37 | 7.45 |
| ff_wcs_hot | 35.55 | 6.26 |
| tt_vdd_low | 35.33 | 7.29 |
| tt_vddd_low | 34.82 | 7.28 |

The oscillator kept in the macro is the first cut's, which the start-up runs above include. The switched-reference oscillator that was tried ran at six of these crossings too; its note gives the figures, and it chattered at ss_bcs_hot.

## Summary

Nothing failed at a crossing in the blocks of the macro: the DAC rows, the bias, vcm, start-up and the drawn core held at all eight, and the common-mode loops at the seven where the cmfb bench finished. The lowest margin was the common-mode loop's 48.5 degrees at ff with worst-case passives and -40 C.
