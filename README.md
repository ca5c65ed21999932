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
loop, hd3 and power benches, whose rows the specification sets on the
hand-written circuit, simulate the schematic biquad with the extracted
nodes' loads added.

![Drawn core](doc/layout.png)

## Results

The figures come from the CI run of 20 Dec 2026 (`.ci/run` on a clean clone
with an empty HOME, `signoff run` under `make check`), which was stopped
before its end, and from single-bench runs where the notes under the table
say so. Rows marked "extracted" simulate the drawn core's extracted netlist
inside the whole macro on transistors; the rest of the macro is schematic.
The drawn core's own row comes from `signoff run signoff/nelif_core.toml`.
There is no real-number model yet.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| centre_tuned | at most 4% | 0.71% | 13.72% at ss_cold (4), 5.45% at ss_hot, 4.84% at ff_hot | extracted | not met |
| centre_tuned_mismatch (project) | at most 4% | 1.46 to 12.0% over 20 samples | 12.0% | extracted | not met |
| image_rejection | at least 22 dB | 34.94 dB | 33.98 dB at ss_cold (4) | extracted | met |
| image_rejection_mismatch | at least 22 dB | 32.44 dB, worst of 20 samples | | extracted | met |
| noise | at most 100 nV/rtHz | 76.41 | 92.85 at ff_hot | extracted | met |
| bandwidth (project) | 0.954 to 1.166 MHz | 1.089 MHz | 1.26 MHz at ss_cold (4), 1.184 MHz at ss_hot | extracted | not met |
| hd3 | at most -30 dBc | -40.25 dBc | -35.03 dBc at ff_cold | extracted | met |
| power | at most 400 uW | 273.7 uW (2) | tt only | schematic core | met |
| function (tone rejection) | at least 22 dB | 35.14 dB (3) | | schematic core (3) | met at tt |
| function_pass | at least 3 dB | 7.24 dB (3) | | schematic core (3) | met at tt |
| lock_windows | at most 3 | 2 (3) | | schematic core (3) | met at tt |
| lock_hold | at most 1 code | 0 (3) | | schematic core (3) | met at tt |
| dac_step | at most 1% | 0.72% | 0.950% at ff_cold | extracted | met (1) |
| dac_range | at least 2% | 34.9% | 6.78% at ss_hot | extracted | met (1) |
| cmfb_stability | at least 45 deg | 60.1 deg | 52.0 deg at ff_cold | schematic core (5) | met (1) |
| node1_common_mode (project) | at most 40 mV | 11.5 mV | 24.9 mV at ss_hot | schematic core (5) | met (1) |
| startup | at most 10 us | 4.14 us | 4.81 us at ss_cold | extracted | met (1) |
| core_image_rejection (drawn core alone) | at least 22 dB | 35.05 dB | 29.60 dB at ff_cold | extracted | met |
| model, logic bench and flow rows | | | | | not built |

Notes on the table:

1. The CI run was stopped after 70 minutes (see below), before these benches had finished at ss_cold (dac, cmfb) and ff_cold (startup); the worst corner is that of the corners that finished.
2. `signoff sim` at tt on 20 Dec 2026, on the schematic core before the DAC's last reference change and before the CI run; the CI run's power run did not finish.
3. `signoff sim` of the loop bench at tt on 20 Dec 2026, as one run on the hand-written core without the drawn nodes' loads and before the DAC's last reference change. The CI run's loop runs did not finish, and the bench's present form (the drawn nodes' loads on the hand-written core, XSPICE's truncation tolerance of 1) was not run to its end at any corner.
4. The CI run's tuned run at ss_cold did not finish in time; the ss_cold figures are from `signoff sim` of the tuned bench at ss_cold on 20 Dec 2026 (locked codes 85 to 88, 22 minutes of CPU).
5. The detector loops are split in the biquad's schematic, since a split cannot be placed in the flat extracted netlist; the rest of the macro around them is extracted.

The drawn core passes DRC with zero errors and LVS with a match, its row
holds at every corner and its planted layout fault fails LVS
(`signoff run signoff/nelif_core.toml`, SIGNOFF PASS, 20 Dec 2026). It
measures 611 by 509 um (310,780 um2). The planted cross-coupling fault,
drawn and extracted with the patched schematic, gave image rejections of
-34.1 to -35.2 dB at the five corners (`signoff run --only faults`,
20 Dec 2026, stopped before its rerun of the unpatched row).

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
macro forced one code below lock through the test port, released, locked,
then fed the wanted and the image tone. The test command, which CI runs
through `.ci/run`, is

    make check

It runs the tests of the measurement procedures, the benches' own
procedures and the logic, then `signoff run` on every configuration in
`signoff/`.

The last full CI run (`.ci/run` on a clean clone with an empty HOME, 20 Dec
2026, on this machine's 8 cores) was stopped after 70 minutes. By then it
had built everything, passed the tests and finished the tuned runs but
ss_cold, every hd3 run, and most of the dac, cmfb and start-up runs. Each of
its five loop runs had stopped once on 'timestep too small' with a
truncation tolerance of 7 and started again, which would have run past its
time-out. Since then the d_cosim benches keep XSPICE's tolerance of 1 from
the start, the loop, hd3 and power benches simulate the hand-written biquad
with the drawn nodes' loads, the
small-signal sessions take a 20 us transient operating point, and the
time-outs follow the drawn core's runs. No CI time is recorded for this
state. From the runs above it is estimated at 70 to 90 minutes on 8 cores
and about 600 CPU minutes, well over the 30 minutes and 180 CPU minutes
aimed at.

CPU time of one run at tt, from the stopped CI run unless marked (single
thread, on a machine busy with seven other runs):

| Bench | Runs in CI | Minutes at tt |
|---|---|---|
| tuned | 5 corners, 20 samples, 5 for the planted fault | 4 (samples 5 on average, ss_cold about 30) |
| loop | 5 | 42 on the schematic core without loads (`signoff sim`) |
| hd3 | 5 | 3 |
| dac | 5 | 3 (ss_cold over 19) |
| cmfb | 5 | 2 (ss_cold over 9) |
| startup | 5 | 9 |
| power | 1 | 23 (`signoff sim`) |
| core (signoff/nelif_core.toml, whole run) | 5 | 2.6 for DRC, LVS, extraction, the bench and the planted fault |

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
integration. Transients of the whole macro still stop now and then on
'timestep too small' at a comparator trip; the searches and the hd3 tone
run then start again with trtol = 1, and the start-up deck runs with it
from the start. The cause is not found (see the note on time-step stops at the
reference gate line).
