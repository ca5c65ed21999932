# Nelif

Nelif is a self-tuned gm-C complex bandpass biquad for the 2 MHz low-IF
channel filter of a Bluetooth receiver on IHP SG13G2. It sits between the
I/Q mixers and the limiter, passes the channel at +2 MHz (Q lagging I by 90
degrees) and rejects its image at -2 MHz. A relaxation oscillator built from
the filter's own OTA and capacitor tracks gm/C at 4 MHz, and the tuning logic
steps a 7-bit current DAC until the oscillator counts 128 in 32 cycles of a
1 MHz reference. A test port reads and forces the code.

```
 in_i+- ---+------------- complex biquad -------------+--- out_i+-  (limiter)
 in_q+- ---+ 12 OTAs, 2 CM detectors, 4 x 4.32 pF MIM  +--- out_q+-
           +-------------- drawn core ^-----------------+
                                      | vbn (tail bias), vcas, vcm
 iref -> bias mirror -> 7-bit DAC ----+-----> relaxation oscillator
                           ^ code[6:0]     (24-finger OTA, 2.16 pF, comparator)
                           |                        | osc, 4 MHz at lock
 clk_ref, rst_n -> tune_ctrl (window counter, up/down code, test port) <-+
 test_en, test_clk, test_in, force_en -> test_out, osc_out, lock
```

The circuits are hand-written SPICE, one block a file, in `spice/`. Every
OTA is one cell (`nelif_ota`) scaled by fingers: a source-degenerated NMOS
pair with split tails and cascodes, PMOS loads biased by a four-finger
common-mode feedforward replica. Common-mode feedback is used only at node 2
of each branch (the outputs) and at the oscillator integrator; node 1 is
held by 100 kOhm loads to vcm. The logic is `rtl/tune_ctrl.sv`.

The complex biquad (`nelif_biquad`: both branches, detectors, node-1 loads
and capacitors) is drawn by one Magic Tcl script, `layout/nelif_biquad.tcl`,
from the kit's device generators, with I and Q as mirror images,
common-centroid pairs and interleaved unit MIM arrays. The tuned, dac, cmfb
and start-up benches simulate its extracted netlist, with Magic's parallel
fingers merged into one device each by `scripts/merge_fingers.tcl`. The
hd3 and power benches and the loop bench's function part, whose rows the
specification sets on the hand-written circuit, simulate the schematic
biquad with the extracted nodes' loads added.

![Drawn core](doc/layout.png)

## Results

The figures come from the CI run of 21 Dec 2026 (`.ci/run` on a clean clone
of commit 58eeec9 with an empty HOME, `signoff run` under `make check`),
which passed. Rows marked "extracted" simulate the drawn core's extracted
netlist inside the whole macro on transistors, with the rest of the macro
schematic. Rows marked "schematic with loads" simulate the hand-written
biquad with the drawn nodes' capacitance added. The drawn core's own row
comes from `signoff run signoff/nelif_core.toml` in the same run. There is
no real-number model yet.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| centre_tuned | at most 4% | 0.71% | 13.71% at ss_cold, 5.00% at ss_hot, 4.84% at ff_hot | extracted | not met |
| centre_tuned_mismatch (project) | at most 4% | 0.69 to 12.35% over 20 samples, 10 outside | 12.35% | extracted | not met |
| image_rejection | at least 22 dB | 34.94 dB | 33.98 dB at ss_cold | extracted | met |
| image_rejection_mismatch | at least 22 dB | 30.39 dB, worst of 20 samples | | extracted | met |
| noise | at most 100 nV/rtHz | 76.41 | 92.85 at ff_hot | extracted | met |
| bandwidth (project) | 0.954 to 1.166 MHz | 1.089 MHz | 1.260 MHz at ss_cold, 1.179 MHz at ss_hot | extracted | not met |
| hd3 | at most -30 dBc | -40.34 dBc | -35.28 dBc at ff_cold | schematic with loads | met |
| power | at most 400 uW | 302.7 uW | tt only | schematic with loads | met |
| function (tone rejection) | at least 22 dB | 35.21 dB | 34.64 dB at ss_cold | schematic with loads | met |
| function_pass | at least 3 dB | 7.32 dB | 6.64 dB at ff_hot | schematic with loads | met |
| lock_windows | at most 3 | 2 | 2 at tt and ss_cold, 1 elsewhere | schematic | met |
| lock_hold | at most 1 code | 1 | 1 at tt and ss_cold, 0 elsewhere | schematic | met |
| dac_step | at most 1% | 0.72% | 0.950% at ff_cold | extracted | met |
| dac_range | at least 2% | 34.9% | 6.78% at ss_hot | extracted | met |
| cmfb_stability | at least 45 deg | 60.1 deg | 52.0 deg at ff_cold | schematic core (1) | met |
| node1_common_mode (project) | at most 40 mV | 11.5 mV | 24.9 mV at ss_hot | schematic core (1) | met |
| startup | at most 10 us | 3.89 us | 4.44 us at ss_cold | extracted | met |
| core_image_rejection (drawn core alone) | at least 22 dB | 35.05 dB | 29.60 dB at ff_cold | extracted | met |
| model, logic bench and flow rows | | | | | not built |

1. The detector loops are split in the biquad's schematic, since a split cannot be placed in the flat extracted netlist; the rest of the macro around them is extracted.

At ss_cold the trim search stopped on a time step and started again with trtol 1, and in that run code 88 counted 128.75 periods a window, inside the band, so the locked codes were 85 to 88 and the worst centre 13.71%; the CI run before found 85 to 87 and 13.18%. The lock rows come from the macro without its filter (below), hence "schematic".

The loop rows come from three transients at each corner, run side by side,
each with tune_ctrl in d_cosim and the test port forcing a code until 9 us.
The lock part is forced one code below the lowest locked code and read
window by window until lock. The hold part is forced at the lowest locked
code and released for one window, whose end gives the hold. These two leave
the filter out, since it is outside the loop and loads its bias lines only
with gates. The function part is the whole macro forced at the lowest
locked code and released, with the wanted tone and from 16 us the image,
each read over 10 periods while the loop runs. The logic still searches in
the hold window, so a count of 127 or 129 steps the code once; lock_hold is
1 at tt and ss_cold for that reason.

The drawn core passes DRC with zero errors and LVS with a match, its row
holds at every corner and its planted layout fault fails LVS
(`signoff run signoff/nelif_core.toml`, SIGNOFF PASS, in the CI run above). It
measures 611 by 509 um (310,780 um2). The planted cross-coupling fault is
judged on that configuration's row: drawn and extracted with the patched
schematic, it still matches in LVS and gives -35.6 to -29.6 dB, so
core_image_rejection fails at every corner.

The power figure adds the logic's current from the mapped netlist over 1 us
of counting, an estimate, to the analog current over one window.

The limits are the specification's; rows not met, and parts not built, are
listed with their reasons in `signoff/pending`, which CI prints. The
oscillator is still the first cut's: its comparator delay, about 10 ns, is
trimmed out only at tt, and its two threshold pairs spread the period by
7.3% over mismatch. A second oscillator with one switched-reference
comparator pair was built and simulated and is not in the macro; its
figures and the reasons are in the note on the switched-reference
oscillator under `doc/notes/`.

## Sign-off

The project needs signoff, the sign-off tool of this workplace, which runs
every bench at every corner and holds each figure to the locked limits. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. There are two configurations:

| Configuration | Kind | Judges |
|---|---|---|
| `signoff/nelif.toml` | models | the whole macro on transistors, with the extracted core, against `signoff/nelif.limits.toml` |
| `signoff/nelif_core.toml` | analog | the drawn core alone: DRC, LVS, extraction and its image rejection, against `signoff/nelif_core.limits.toml` |

## Use

Set-up, on a machine with the EDA tools, ngspice 45, Magic, Netgen, KLayout
and the kit under PDK_ROOT (PYTHON_EXE names the Python with the klayout
module):

    sudo apt-get install -y make tcl time patch
    make

`make` compiles tune_ctrl for d_cosim and maps it to kit cells, draws the
core into `build/layout/nelif_biquad.gds`, extracts it and writes the merged
netlist that the macro benches simulate. `make layout-png` redraws
`doc/layout.png`. `make demo` runs the loop bench at the typical corner: the
macro forced one code below lock through the test port and released until
it locks, beside it the macro forced at the locked code for one window, and
the whole macro fed the wanted and the image tone while its loop runs. The test command, which CI runs
through `.ci/run`, is

    make check

It runs the tests of the measurement procedures, the benches' own
procedures and the logic, then `signoff run` on every configuration in
`signoff/`.

The last CI run (`.ci/run` on a clean clone of commit 5837887 with an
empty HOME, 21 Dec 2026, on this machine's 8 cores, under `/usr/bin/time`)
passed in 61 minutes (3,660 s), with 403 minutes of user CPU time (24,165 s),
and gave every figure of the run of 58eeec9 that the results table quotes.
Both configurations ended as they should: `nelif` SIGNOFF OPEN with every
failed row in `signoff/pending`, `nelif_core` SIGNOFF PASS. The run of
58eeec9 took 63 minutes and 406 CPU minutes, and the one of 679436b, with
the two-part loop bench, 62 minutes and 449 CPU minutes. All are over the
30 minutes and 180 CPU minutes aimed at, and on a machine with 2 cores the
last run would take about 200 minutes, past the 120 that CI is given. The loop
bench takes about 40% of the CPU time: its transients cost 14 s (without
the filter) to 27 s (the whole macro) a simulated microsecond at tt, most
of it in the oscillator's comparator trips (see the note on XSPICE's
truncation tolerance). signoff starts the runs in the order of the locked
rows, so the five loop runs began 16 minutes into `signoff run`, after the
tuned, hd3 and power runs, and the ss_cold loop ended last, 40 minutes
later.

Minutes of each run in the CI run of 58eeec9, wall time of one bench at one corner on
a machine busy with up to 18 ngspice processes (one thread each; the loop
bench runs three at once):

| Bench | Runs | tt | Other corners |
|---|---|---|---|
| tuned | 5 corners, 20 samples | 3.1 | 2.5 to 8.7 (ss_cold); samples 4.3 on average |
| loop | 5 | 36.3 | 23.7 to 40.2 (ss_cold) |
| hd3 | 5 | 3.9 | 4.0 to 8.6 (ff_hot) |
| dac | 5 | 9.9 | 4.9 to 20.5 (ss_cold) |
| cmfb | 5 | 4.5 | 3.1 to 7.8 (ss_cold) |
| startup | 5 | 7.3 | 5.2 to 9.9 (ff_cold) |
| power | 1 | 36.9 | |
| core (signoff/nelif_core.toml, whole run) | 5 corners, 2 planted faults | about 6 minutes in all for DRC, LVS, extraction, the bench and both faults | |

CPU time of one run at tt, from `signoff sim` on a machine shared with a few
other runs (20 and 21 Dec 2026): tuned 3.4 minutes (6.7 at ss_cold), hd3
3.6, start-up 4.4 to 8.8 over the five corners, dac 3.8 to 4.3 and cmfb 2.9,
the loop bench 37 minutes for its three parts (27 to 42 over the corners),
and the power bench's logic run alone 14 minutes.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks and the biquad, oscillator and top levels |
| layout/ | the Magic script that draws the core, and the step that adds the resistor layers |
| rtl/ | tune_ctrl |
| benches/ | signoff benches (Tcl command benches and plain decks), the d_cosim wrapper |
| meas/ | measurement procedures and the ngspice runner (Tcl) |
| scripts/ | synthesis of tune_ctrl to kit cells, the layout build, the merge of extracted fingers |
| signoff/ | configurations, the locked limits, the pending list |
| tests/ | tests of the procedures and the logic, planted faults, test inputs |
| doc/ | design review, layout picture, notes on each design failure |

Simulations run with `cshunt=1e-15` (1 fF on every node) and gear
integration. Transients of the whole macro and the trim searches still stop
now and then on 'timestep too small', named at iref; in the CI run
above 13 of 25 tuned searches and 3 of 5 hd3 searches did, and without the
reference MIM 8 of 42 tuned searches did in two `signoff sim` runs. A search or a
tone run then starts again with trtol = 1, the loop parts and the power
bench's runs with XSPICE's trtol at 1 instead of 3 (the loop parts then
with a tighter reltol), the power bench's logic run with trtol at 1, and
the start-up deck runs with trtol = 1 from the start. The stop is a Newton
solve across a comparator edge that diverges to NaN, from which no shorter
step recovers; iref is only the first NaN node that ngspice names (see the
note on time-step stops at the reference gate line).
