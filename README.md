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
held by 100 kOhm loads to vcm. The logic is `rtl/tune_ctrl.sv`, which goes
through the kit's stock OpenROAD flow by one script (`scripts/flow.tcl`,
with its configuration and constraints in `flow/tune_ctrl/`).

The real-number model in `model/` is SystemVerilog written as its
equations: each branch two integrators with the cross terms, an oscillator
whose half period follows the code, and tune_ctrl itself. Its table of
oscillator frequency, centre, Q and gain against code comes from block
simulations at the same corner, which the model bench makes, at every
eighth code and around lock. The datasheet for a chip team is
`doc/datasheet.rst`.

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
of commit f71f99c with an empty HOME, `signoff run` under `make check`),
which passed. Rows marked "extracted" simulate the drawn core's extracted
netlist inside the whole macro on transistors, with the rest of the macro
schematic. Rows marked "schematic with loads" simulate the hand-written
biquad with the drawn nodes' capacitance added. "Model" rows run the
real-number model in Icarus on a table that the same bench made at that
corner from the extracted core and the schematic oscillator. The drawn
core's own row comes from `signoff run signoff/nelif_core.toml` in the same
run. The datasheet's results table is generated from this run's folders.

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
| lock_from_reset_model | at most 100 windows | 4 | 57 at ss_hot and ff_cold | model | met |
| model_agreement | at most 1.5% | 0.006% | 0.006% at ff_cold | model | met |
| function (tone rejection) | at least 22 dB | 35.23 dB | 34.67 dB at ss_cold | schematic with loads | met |
| function_pass | at least 3 dB | 7.32 dB | 6.64 dB at ff_hot | schematic with loads | met |
| lock_windows | at most 3 | 2 | 2 at tt and ss_cold, 1 elsewhere | schematic | met |
| lock_hold | at most 1 code | 1 | 1 at every corner | schematic | met |
| dac_step | at most 1% | 0.72% | 0.950% at ff_cold | extracted | met |
| dac_range | at least 2% | 34.9% | 6.78% at ss_hot | extracted | met |
| cmfb_stability | at least 45 deg | 60.1 deg | 52.0 deg at ff_cold | schematic core (1) | met |
| node1_common_mode (project) | at most 40 mV | 11.5 mV | 24.9 mV at ss_hot | schematic core (1) | met |
| startup | at most 10 us | 3.89 us | 4.44 us at ss_cold | extracted | met |
| logic_bench, logic_reset, logic_readback | 0 each | 0, 0, 0 | no corners | logic bench on the model | met |
| flow_violations | 0 | 0 | stock flow, slow and fast | routed tune_ctrl | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 39.11 ns, 0.109 ns | worst of slow and fast, 5% derate | routed tune_ctrl | met |
| core_image_rejection (drawn core alone) | at least 22 dB | 35.05 dB | 29.60 dB at ff_cold | extracted | met |

1. The detector loops are split in the biquad's schematic, since a split cannot be placed in the flat extracted netlist; the rest of the macro around them is extracted.

The model locks at the same code as the transistors' trim search at every
corner, so model_agreement is the model filter's own error at that code,
under 0.01%; lock_from_reset_model counts the windows from reset code 64 to
that code. On the model at tt, lock from every one of the 128 starting
codes takes at most 65 windows, and a blocker of the channel's level 1, 2
and 3 MHz from it comes out 11, 23 and 30 dB below the channel on either
side (`make model-records`,
`doc/model_records.md`, on the committed typical table).

At ss_cold the trim search stopped on a time step and started again with trtol 1, and in that run code 88 counted 128.75 periods a window, inside the band, so the locked codes were 85 to 88 and the worst centre 13.71%; the CI run before found 85 to 87 and 13.18%. The lock rows come from the macro without its filter (below), hence "schematic".

The loop rows come from two transients at each corner, run side by side,
each with tune_ctrl in d_cosim and the test port forcing a code until 9 us.
The lock part is forced one code below the lowest locked code and read
window by window until lock; it leaves the filter out, since the filter is
outside the loop and loads its bias lines only with gates. The window in
which lock rises gives the hold: the logic still searches in it, so a
count of 127 or 129 steps the code once at the edge that sets lock, and
lock_hold is 1 for that reason. The function part is the whole macro
forced at the lowest locked code and released, with the wanted tone and
from 12.5 us the image, each read over 5 periods while the loop runs. The
port sequence shifts the forced code in 0.7 us after test_en rises, inside
the 4 us quiet time that the protocol gives the tester, which forcing does
not need; the logic bench keeps the protocol's timing.

The drawn core passes DRC with zero errors and LVS with a match, its row
holds at every corner and its planted layout fault fails LVS
(`signoff run signoff/nelif_core.toml`, SIGNOFF PASS, in the CI run above). It
measures 611 by 509 um (310,780 um2). The planted cross-coupling fault is
judged on that configuration's row: drawn and extracted with the patched
schematic, it still matches in LVS and gives -35.6 to -29.6 dB, so
core_image_rejection fails at every corner.

The other two planted faults are judged in `signoff/nelif.toml`. The
inverted count comparison in tune_ctrl fails the logic bench (82 failed
checks in a run on a patched copy). The oscillator with a full instead of
half a filter node's capacitance counts about 1.8 times less at every code:
the model then finds no lock in 128 windows at tt and ss_cold (ss_cold run
on a patched copy with `signoff sim`), so lock_from_reset_model fails and
the fault is caught. At ff_cold the DAC's range still reaches a count of
128 with the doubled capacitor, near code 118, and the row passes there;
that corner is a known miss, recorded in the note on the planted
oscillator fault.

The flow routes tune_ctrl with no violation. Its GDS is not run through
KLayout's DRC in CI; a run of the flow's own DRC by hand gave 15 errors,
all of them density and coverage rules of a whole chip, which a block of
about 200 um cannot meet alone. The power bench keeps the Yosys-mapped
netlist for the logic's current, since the flow's final netlist (717 cells
against 400, with its clock-tree and repair buffers) took 2.1 times as long
to simulate.

The power figure adds the logic's current from the mapped netlist over 1 us
of counting, an estimate, to the analog current over one window.

The limits are the specification's. Every part of the specification is
built; the rows not met are listed with their values, reasons and three
recorded attempts in `signoff/pending`, which CI prints. The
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
it locks, and beside it the whole macro fed the wanted and the image tone
while its loop runs. The test command, which CI runs through `.ci/run`, is

    make check

It runs the tests of the measurement procedures, the benches' own
procedures, the logic, the model, the datasheet's table and plot scripts,
then `signoff run` on every configuration in `signoff/`. The plot tests
install matplotlib from PyPI into `build/doc-venv`.

Other targets, none of which CI runs:

| Target | Does |
|---|---|
| `make flow` | tune_ctrl through the stock OpenROAD flow into `build/flow` |
| `make model-records` | lock from every starting code and the blocker responses on the model at tt, into `doc/model_records.md` |
| `make plots` | the datasheet's plots from bench run folders, into `doc/plots/` |
| `make datasheet-table DATASHEET_DATE=...` | the datasheet's results table from signoff's run folders |

The last CI run (`.ci/run` on a clean clone of commit f71f99c with an
empty HOME, 21 Dec 2026, on this machine's 8 cores, under `/usr/bin/time`)
passed in 64 minutes (3,854 s), with 377 minutes of user CPU time
(22,613 s), and made every figure that the results table quotes. Both
configurations ended as they should: `nelif` SIGNOFF OPEN with every failed
row in `signoff/pending` and both of its planted faults caught, `nelif_core`
SIGNOFF PASS. The clean-clone run of 5837887 before it, without the model,
logic and flow benches, had taken 61 minutes and 403 CPU minutes. The loop
bench now runs two parts a corner instead of three (the hold comes from the
lock part's lock window) and reads each tone over 5 periods, which took tt
from 37 to 21 CPU minutes with the same figures, and the power bench runs
its analog and logic parts side by side. The model bench and its planted
fault, each at five corners, added about 100 CPU minutes.

That is still over the 30 minutes and 180 CPU minutes aimed at, and on a
machine with 2 cores the run would take over 3 hours, past the 120 minutes
that CI is given. The oscillator's comparator trips remain the cost: every
transient that carries the oscillator (trim searches, the loop, the model's
table) spends most of its time points on them (see the note on XSPICE's
truncation tolerance).

Wall minutes of each run in that CI run, one bench at one corner, from the
run folders' times, on a machine busy with up to 20 ngspice processes (one
thread each; the loop bench runs two at once and the power bench two):

| Bench | Runs | tt | Other corners |
|---|---|---|---|
| tuned | 5 corners, 20 samples | 2 | 2 to 7 (ss_cold); samples 3.5 on average |
| loop | 5 | 20 | 11 to 22 (ss_cold) |
| model | 5, and 5 more under its planted fault | 9 | 9 to 20 (ss_cold) |
| hd3 | 5 | 3 | 3 to 6 (ff_hot) |
| dac | 5 | 5 | 2 to 8 (ss_cold) |
| cmfb | 5 | 2 | 2 to 4 (ss_cold) |
| startup | 5 | 5 | 3 to 7 (ff_cold) |
| power | 1 | 16 | |
| flow | 1 | 6 | |
| logic | 1 | under 1 | |
| core (signoff/nelif_core.toml, whole run) | 5 corners, 2 planted faults | about 5 minutes in all for DRC, LVS, extraction, the bench and both faults | |

CPU time of one run, from `signoff sim` on a machine shared with a few
other runs (21 Dec 2026): tuned 2.4 minutes at tt and 7.1 at ss_cold, the
loop bench 21 minutes at tt, 26 at ss_cold and 17 at ff_hot, the model
bench 8.1 at tt, 14.8 at ss_cold and 8.4 to 9.5 at the other corners, the
power bench 15.7 (its logic run 12 of them), the flow 5.6 and the logic
bench under 0.1. The earlier figures of the other benches stand: hd3 3.6,
start-up 4.4 to 8.8, dac 3.8 to 4.3 and cmfb 2.9.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks and the biquad, oscillator and top levels |
| layout/ | the Magic script that draws the core, and the step that adds the resistor layers |
| rtl/ | tune_ctrl |
| model/ | the real-number model: filter, oscillator, table reader and top |
| flow/ | tune_ctrl's configuration, constraints and timing script for the stock flow |
| benches/ | signoff benches (Tcl command benches and plain decks), the d_cosim wrapper |
| meas/ | measurement procedures and the ngspice runner (Tcl) |
| scripts/ | synthesis of tune_ctrl to kit cells, the flow, the layout build, the merge of extracted fingers, the model's table and records, the datasheet's table and plots |
| signoff/ | configurations, the locked limits, the pending list |
| tests/ | tests of the procedures and the logic, planted faults, test inputs |
| doc/ | datasheet and its plots, design review, layout picture, model records, notes on each design failure |

Simulations run with `cshunt=1e-15` (1 fF on every node) and gear
integration. Transients of the whole macro and the trim searches still stop
now and then on 'timestep too small', named at iref. In the CI run of
f71f99c the search stopped and started again in 6 of 25 tuned runs, 2 of 5
hd3 runs, 1 of 5 loop runs (its trim search), 1 of 5 model runs and 2 of
the 5 model runs under the planted fault; no loop part, power run, dac or
cmfb run stopped. A search or a
tone run then starts again with trtol = 1, the loop parts and the power
bench's runs with XSPICE's trtol at 1 instead of 3 (the loop parts then
with a tighter reltol), the power bench's logic run with trtol at 1, and
the start-up deck runs with trtol = 1 from the start. The stop is a Newton
solve across a comparator edge that diverges to NaN, from which no shorter
step recovers; iref is only the first NaN node that ngspice names (see the
note on time-step stops at the reference gate line).
