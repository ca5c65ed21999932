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
common-centroid pairs and interleaved unit MIM arrays. Every macro bench
simulates its extracted netlist, with Magic's parallel fingers merged into
one device each by `scripts/merge_fingers.tcl`.

![Drawn core](doc/layout.png)

## Results

The figures are from the CI run of 20 Dec 2026 (`.ci/run` on a clean clone
with an empty HOME, `signoff run` under `make check`). Rows marked
"extracted" simulate the drawn core's extracted netlist inside the whole
macro on transistors; the rest of the macro is schematic. There is no
real-number model yet.

@RESULTS@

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

@CITIME@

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
