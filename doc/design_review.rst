Design review
=============

The plan was reviewed twice before design work. The first review found
DR-1 to DR-11 and the plan was fixed before any circuit was drawn. A second
reading of the plan and the specification found R2-1 to R2-3, which were
checked against the first-cut transistor design. The first cut on
transistors was then reviewed from its netlists and its CI run, and the
revised plan once more, which found R3-1 to R3-12. Each case below names the
test or run that covers it today; a case whose part is not built yet says so
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 10 30 32 20

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - DR-1
     - serious
     - The oscillator OTA driven with 80 mV loses 5 to 10% of its gm to
       large-signal compression, by a different amount at each corner, and
       the loop tunes the filter high by as much.
     - The drive Vd is 40 mV and the thresholds Vh come from the same
       ladder, so only resistor ratios set Vd/Vh. The oscillator OTA is the
       input OTA's unit, degenerated like it.
     - ``tuned`` bench, row centre_tuned at every corner
   * - DR-2
     - serious
     - Lock set only at the first reversal took about 14 windows from one
       code off, and a count of exactly 128 never reverses.
     - tune_ctrl sets lock at the first count in 127 to 129 or at a
       reversal, steps after lock only outside 127 to 129, and clears lock
       after two steps in one direction.
     - ``loop`` bench (lock_windows, lock_hold); Icarus testbench
       ``tests/logic/tune_ctrl_tb.sv``
   * - DR-3
     - serious
     - Input-referred noise divided by the quadrature gain G was a factor
       of root two low, since each real input reaches the I output with G/2.
     - Noise is root two times the I-output density over G
       (``meas::input_noise_nv``).
     - ``tests/meas/noise.test``: a noiseless filter with 100 nV/rtHz on
       each input prints 100
   * - DR-4
     - serious
     - The gm column and the capacitor were sized under two readings of gm,
       which moved noise or power past their limits.
     - gm is the short-circuit current into the floating capacitor. One
       unit finger gives about 3 uS at the locked tail current, and every
       OTA is a finger count of it.
     - rows noise and power
   * - DR-5
     - serious
     - A linear 7-bit DAC cannot span the 3.8:1 current needed with steps
       under 1% of the centre.
     - Binary 5-bit array on a base, whose diode the two MSBs scale by
       finger count (82, 58, 41 and 29 fingers on a base of 78 units,
       predistorted for the tails' own compression).
     - ``dac`` bench, rows dac_step and dac_range
   * - DR-6
     - serious
     - Node-1 residues moved node 1 by 50 to 200 mV, and the oscillator
       integrator had no common-mode path.
     - vcm is 0.583 vdd (0.70 V at 1.2 V), node 1 has 100 kOhm rppd loads
       to vcm, the OTA pairs are cascoded so their replica tracks the load
       current, and the oscillator integrator has its own detector.
     - ``cmfb`` bench prints node1_offset_mv, held by the project row
       node1_common_mode; ``startup`` bench
   * - DR-7
     - serious
     - The readback read the shift register and could return a code that
       was never applied.
     - A capture register in the clk_ref domain, reloaded after each force,
       and 4 us quiet times around test_en and force_en.
     - Icarus testbench reads back forced codes and code[6:0]; the
       specification's logic bench is not built yet
   * - DR-8
     - serious
     - The mapped logic simulated with the analog macro took 18 minutes or
       more.
     - One command bench: vdd from the macro with tune_ctrl in d_cosim over
       one window, vddd from the mapped netlist alone. A whole window of
       the mapped netlist still takes over an hour on one thread, so vddd
       is averaged over 1 us of counting and is an estimate.
     - ``power`` bench (15.6 minutes at tt); the estimate is stated
       beside the power figure in the README
   * - DR-9
     - moderate
     - Unit OTA copies would give about 150 OTAs and minutes a corner.
     - Every OTA is one cell scaled by fingers, 13 devices.
     - CI time in the README
   * - DR-10
     - moderate
     - Only reset cleared lock, so a forced code kept a stale lock.
     - test_en and force_en clear lock and the stored direction.
     - ``loop`` bench prints lock_at_release; Icarus testbench
   * - DR-11
     - moderate
     - Both planted circuit faults crashed the searches instead of failing
       a row.
     - Searches clamp at 0 and 127, band edges are found around the peak of
       a -6 to +6 MHz sweep, and a missing edge prints 100%.
     - ``tests/meas`` (clamps, missing edge); the planted cross-coupling
       fault fails core_image_rejection in ``signoff/nelif_core.toml``
   * - R2-1
     - serious
     - An oscillator OTA offset Vos slows the oscillator by
       1/(1-(Vos/Vd)^2); with Vd near 30 mV about 2.5 mV of offset takes
       the centre out of 4%, and no row looked at centre with mismatch.
     - Still open. The oscillator OTA has 24 unit fingers (twice the input
       OTA, on half the filter capacitor), and Vd is 40 mV, so its offset
       costs 0.03% a sigma. The project row centre_tuned_mismatch holds
       the centre to 4% in the 20 mismatch samples that ``tuned`` already
       runs, and it fails: 1.24 to 14.03% at tt. Nearly all of the spread
       is in the comparator, whose two separate threshold pairs and
       weak-inversion tails give 4.75% and 3.8% of period sigma.
     - ``tuned`` bench with 20 fixed seeds; ``signoff/pending``
   * - R2-2
     - serious
     - The rows bound to the extracted core could all pass on the
       schematic, since ``tuned`` never said which core netlist it
       simulates.
     - The core is drawn. ``tuned`` stops unless signoff hands it an
       extracted nelif_biquad, and ``signoff/nelif_core.toml`` (kind
       analog) draws, checks and extracts it.
     - ``tests/bench/forms.test`` (forms-4.x); ``tuned`` bench on the
       extracted core
   * - R2-3
     - moderate
     - With gm2, gm3 and gmQ at two thirds of plan the passband shrinks to
       1.65 to 2.35 MHz while centre, image rejection, noise, gain and lock
       all pass.
     - ``tuned`` prints the bandwidth between the -3 dB edges it already
       finds. The project row bandwidth holds it to 1.06 MHz within 10% at
       every corner. It is met at tt, ff_cold and ff_hot and fails at ss_hot
       (1.176 MHz) and ss_cold (1.262 MHz), where the centre is tuned high.
     - ``tuned`` bench, project row bandwidth; ``signoff/pending``
   * - R3-1
     - serious
     - The oscillator reverses about 10 ns after the ramp crosses its
       threshold, 13 ns at ss_cold, so the loop tunes the filter 12.7% high
       at ss_cold and 5.1% low at ff_hot.
     - Open. A switched-reference comparator on a constant-gm bias was built
       and simulated: 4.45 ns at tt and 3.2 to 7.7 ns over the corners,
       against 1.5 ns and a 0.6 ns spread, and its transients stopped on
       time steps. The macro keeps the first cut's oscillator.
     - ``tuned`` bench, row centre_tuned; the note on the switched-reference
       oscillator; ``signoff/pending``
   * - R3-2
     - serious
     - Two separate threshold pairs in weak inversion give a period sigma of
       7.3% and tuned centres 1.2 to 14% off over 20 samples.
     - Open. The single switched-reference pair gave 1.42% of period sigma
       over seeds 1 to 20 at tt (oscillator alone), against 1%, and is not
       in the macro (R3-1).
     - ``tuned`` bench with 20 fixed seeds, row centre_tuned_mismatch;
       ``signoff/pending``
   * - R3-3
     - moderate
     - The oscillator OTA has 24 fingers, a copy of none of the filter's
       OTAs.
     - Open with R3-1: the 19-finger copy of gmx was part of the attempt
       that is not in the macro.
     - netlist; the note on the switched-reference oscillator
   * - R3-4
     - serious
     - CI took 121 minutes and 739 CPU minutes on a clean clone; the loop
       bench alone took 316 CPU minutes.
     - Searches run on the oscillator with its bias and DAC alone, start at
       each corner's lock, widen only as far as each bench needs and count
       over 1.5 us; the extracted core's fingers are merged; small-signal
       sessions skip the plain Newton start and go straight to the
       transient operating point once it is needed; the start-up, power
       and loop runs are shorter, and the loop's lock part leaves out the
       filter; the cross-coupling fault runs on the drawn core's
       own row; the loop's hold comes from its lock part. Open: CI took
       64 minutes and 377 CPU minutes on a clean clone of f71f99c (21 Dec
       2026), with the model, logic and flow benches, against 30 minutes
       and 180 CPU minutes; the loop and model benches, whose transients
       carry the oscillator, take about half of it. The README gives each
       bench's times.
     - CI time and each bench's CPU time in the README
   * - R3-5
     - moderate
     - dac_step is 1.005% at ff_cold, from code 96.
     - The upper half has a finer unit (base 70 below mid-scale, 82 above)
       and the quarters are scaled at ff_cold, where the steps are largest.
     - ``dac`` bench, row dac_step
   * - R3-6
     - serious
     - Drawn, the integrator nodes gain routing capacitance that the
       undrawn oscillator does not see.
     - The oscillator's integrator carries half of the extracted nodes'
       average load beyond the MIMs (85 fF differential), and ``tuned``
       runs on the extracted core.
     - ``tuned`` bench on the extracted core, row centre_tuned
   * - R3-7
     - serious
     - ss_hot locks at codes 125 to 127 with 3.65% of range margin, before
       the extracted capacitance lowers the centre by about 2.3%.
     - The DAC's reference was moved twice, on the schematic and then on
       the extracted core (21 units), so that tt locks near code 61 and
       both ends keep at least 5% on the extracted core.
     - ``dac`` bench on the extracted core, row dac_range
   * - R3-8
     - moderate
     - 19 of 30 trim searches stopped on 'timestep too small' at iref and
       started again.
     - Partly fixed. A 10 pF MIM put on the reference gate line for it made
       the stops more frequent: 24 of 46 searches stopped with it (the CI
       run of 20 Dec 2026 at commit 679436b and a ``signoff sim`` of 21
       searches), 8 of 42 without it, so it was taken out. The cause is
       not at iref: a Newton solve across a comparator edge diverges to
       NaN, and ngspice names the first NaN node. The stops that remain
       start again with trtol = 1, which traced runs of the start-up deck
       showed free of such solves at every corner.
     - search logs of the CI run; the note on the reference gate line
   * - R3-9
     - serious
     - At 40 mV of drive the pair compresses by 2.1% at tt and 4.6% at
       ff_cold, a corner sum of 5.5%.
     - A dc sweep of the gmx copy at the five corners put Vd at 13.7 mV
       (0.48% of spread) for the switched-reference attempt, which is not
       in the macro. The first cut's 40 mV drive remains.
     - the note on the switched-reference oscillator (the sweep)
   * - R3-10
     - serious
     - A comparator at a fixed current slows 1.4 to 1.5 times from -40 to
       85 C, and 50 uW is too little for stiff taps and a fast comparator.
     - Tried in the attempt of R3-1: the constant-gm front stages followed
       the passives, but the later stages and the switches slowed by half
       at 1.08 V and -40 C, and the oscillator took about 165 uW.
     - the note on the switched-reference oscillator
   * - R3-11
     - serious
     - The OTA's one-finger replica alone gives 1.6% of period sigma.
     - The replica is four fingers a side, scaled in parallel, in the one
       shared cell. Series stacks of the unit ran 7% short of the main tails
       and pulled the outputs' common mode down by 120 mV.
     - the note on the series-stacked replica; ``startup`` and ``cmfb``
       benches
   * - R3-12
     - moderate
     - The loop bench's transient runs at 20 to 26 s a simulated
       microsecond, twice the rate of the same macro without the logic.
     - Partly fixed. XSPICE sets trtol to 1 because of the d_cosim
       instance; every loop part now starts at 3 and falls back to 1 after
       a time-step stop. The port sequence is 9 us instead of 14, and each
       corner runs two transients side by side: the lock part, forced one
       code below lock and read until lock, without the filter, which is
       outside the loop, and whose window in which lock rises gives the
       hold; and the function part, the whole macro at the lowest locked
       code with both tones while the loop runs, which ends at 18 us,
       inside the first window. tt took 21 CPU minutes, against 37 with a
       separate hold part and 51 before that. The transient's cost is in the oscillator's edges, about
       35 time points each, and in the Newton iterations of every device
       at each point; five times the comparator's node capacitance saved
       only 8% of the iterations.
     - the note on XSPICE's truncation tolerance; loop bench CPU time in the
       README
