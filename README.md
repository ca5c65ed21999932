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
           +----------------------^---------------------+
                                  | vbn (tail bias), vcas, vcm
 iref -> bias mirror -> 7-bit DAC +-----> relaxation oscillator
                           ^ code[6:0]     (24-finger OTA, 2.16 pF, comparator)
                           |                        | osc, 4 MHz at lock
 clk_ref, rst_n -> tune_ctrl (window counter, up/down code, test port) <-+
 test_en, test_clk, test_in, force_en -> test_out, osc_out, lock
```

The circuits are hand-written SPICE, one block a file, in `spice/`. Every
OTA is one cell (`nelif_ota`) scaled by fingers: a source-degenerated NMOS
pair with split tails and cascodes, PMOS loads biased by a common-mode
feedforward replica. Common-mode feedback is used only at node 2 of each
branch (the outputs) and at the oscillator integrator; node 1 is held by
100 kOhm loads to vcm. The logic is `rtl/tune_ctrl.sv`.

## Results

Every figure below comes from the schematic, simulated in ngspice with the
kit's models. Nothing is drawn yet, so no figure comes from an extracted
layout, and there is no real-number model yet. The figures are from the
last CI run (`signoff run signoff/nelif.toml` under `make check`, on a clean
clone, 20 Dec 2026).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| centre_tuned | at most 4% | 0.97% | 12.71% at ss_cold, 5.14% at ff_hot | not met |
| centre_tuned_mismatch (project) | at most 4% | 1.24 to 14.03% over 20 samples | 14.03% | not met |
| image_rejection | at least 22 dB | 34.85 dB | 34.08 dB at ss_cold | met |
| image_rejection_mismatch | at least 22 dB | 27.96 dB, worst of 20 samples | | met |
| noise | at most 100 nV/rtHz | 77.75 | 94.89 at ff_hot | met |
| bandwidth (project) | 0.954 to 1.166 MHz | 1.105 MHz | 1.262 at ss_cold, 1.176 at ss_hot | not met |
| hd3 | at most -30 dBc | -40.37 dBc | -35.35 dBc at ff_cold | met |
| power | at most 400 uW | 240.7 uW | tt only | met |
| function (tone rejection) | at least 22 dB | 35.10 dB | 34.72 dB at ss_cold | met |
| function_pass | at least 3 dB | 7.25 dB | 6.50 dB at ff_hot | met |
| lock_windows | at most 3 | 1 | 1 | met |
| lock_hold | at most 1 code | 0 | 0 | met |
| dac_step | at most 1% | 0.76% | 1.005% at ff_cold | not met |
| dac_range | at least 2% | 37.1% | 3.65% at ss_hot | met |
| cmfb_stability | at least 45 deg | 63.0 deg | 54.8 deg at ff_cold | met |
| node1_common_mode (project) | at most 40 mV | 9.4 mV | 20.1 mV at ss_hot | met |
| startup | at most 10 us | 4.51 us | 5.83 us at ss_cold | met |
| model, logic bench and flow rows | | | | not built |

The power figure adds the logic's current from the mapped netlist over 1 us
of counting, an estimate, to the analog current over one window.

The limits are the specification's; rows not met, and parts not built, are
listed with their reasons in `signoff/pending`, which CI prints.

## Sign-off

The project needs signoff, the sign-off tool of this workplace, which runs
every bench at every corner and holds each figure to the locked limits in
`signoff/nelif.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

## Use

Set-up, on a machine with the EDA tools, ngspice 45 and the kit under
PDK_ROOT:

    sudo apt-get install -y make tcl time patch
    make

`make` compiles tune_ctrl for d_cosim and maps it to kit cells. `make demo`
runs the loop bench at the typical corner: the macro forced one code below
lock through the test port, released, locked, then fed the wanted and the
image tone. The test command, which CI runs through `.ci/run`, is

    make check

It runs the tests of the measurement procedures and of the logic, then
`signoff run` on every configuration in `signoff/`. The last CI run, on a
clean clone with an empty HOME on 20 Dec 2026, took 49 minutes (2916 s) on
this machine's 8 cores, with one other simulation running beside it for
its first half hour. It ended SIGNOFF OPEN, with the planted fault caught.
The specification aims at 30 minutes, which this first cut misses: the loop
bench alone runs 29 to 36 minutes at each corner.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks and the biquad, oscillator and top levels |
| rtl/ | tune_ctrl |
| benches/ | signoff benches (Tcl command benches and plain decks), the d_cosim wrapper |
| meas/ | measurement procedures and the ngspice runner (Tcl) |
| scripts/ | synthesis of tune_ctrl to kit cells |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | tests of the procedures and the logic, planted faults, test inputs |
| doc/ | design review, notes on each design failure |

Simulations run with `cshunt=1e-15` (1 fF on every node) and gear
integration. Without it, ngspice stopped on 'timestep too small' inside
comparator transitions, and the transient benches still start again with
another numerical setting when that happens.
