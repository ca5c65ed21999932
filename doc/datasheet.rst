Nelif datasheet
===============

Nelif is the 2 MHz low-IF channel filter of a Bluetooth receiver, built as
one self-tuned gm-C complex bandpass biquad on IHP SG13G2 (sg13_lv devices,
cap_cmim integrators). It sits between the I/Q mixers and the limiter. The
channel at +2 MHz, whose Q input lags its I input by 90 degrees, passes in a
band of 1.47 to 2.53 MHz, and its image at -2 MHz is rejected.

The filter is a second-order Butterworth lowpass shifted by +2 MHz. Each
branch is a two-integrator loop, and a cross-coupled OTA from the other
branch at each node moves the lowpass up to the channel. All twelve OTAs are
one cell (``nelif_ota``) scaled by fingers: a lightly source-degenerated NMOS
pair with split tails and cascodes, whose PMOS loads are biased by common-mode
feedforward. Common-mode feedback acts only at the two high-impedance nodes
(the outputs), through one detector per branch, and 100 kOhm loads to vcm
hold node 1.

Every OTA's gm follows one tail bias, vbn, set by a 7-bit current DAC from
the 10 uA reference. A relaxation oscillator built from the filter's own OTA
and capacitor tracks gm/C and runs at 4 MHz when the filter is centred. The
tuning logic, ``tune_ctrl``, counts the oscillator over 32 cycles of the
1 MHz reference and steps the DAC code by one a window until the count is
128. A test port reads and forces the code.

Block diagram
-------------

::

    in_i+/- ---+-------------- complex biquad --------------+---> out_i+/-  to the
    in_q+/- ---+ 12 OTAs, 2 CM detectors, 4 x 4.32 pF nodes +---> out_q+/-  limiter
               +---------------- drawn core ----------------+
                         ^ vbn, vcas, vcm
                         |
    iref ---> bias ---> DAC, cascode bias, vcm ---> relaxation oscillator
                         ^ code[6:0]               (24-finger OTA, 2.16 pF,
                         |                          comparator)
                         |                              | osc, 4 MHz at lock
    clk_ref, rst_n ---> tune_ctrl <---------------------+
    test_en, test_clk,  (window counter, up/down code, test port)
    test_in, force_en    |
                         +---> test_out, osc_out, lock

Only the complex biquad is drawn. The bias, DAC, vcm generator and
oscillator are hand-written SPICE, and ``tune_ctrl`` is synthesisable
SystemVerilog that has not been placed yet.

Pins
----

The analog pins are those of ``nelif_top``, the logic pins those of
``tune_ctrl``. The code bits and osc run between the two inside the macro.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - in_ip, in_in
     - in
     - vdd
     - I input, differential, biased at vcm by the mixer
   * - in_qp, in_qn
     - in
     - vdd
     - Q input, whose wanted channel lags I by 90 degrees
   * - out_ip, out_in
     - out
     - vdd
     - I output, node 2 of the I branch, to the limiter
   * - out_qp, out_qn
     - out
     - vdd
     - Q output, node 2 of the Q branch
   * - vcm
     - out
     - vdd
     - Common-mode reference, 7/12 of vdd, for the mixer outputs
   * - iref
     - in
     - vdd
     - 10 uA reference current, sunk to vss
   * - vdd, vss
     - supply
     - analog
     - Analog supply and ground
   * - vddd, vssd
     - supply
     - logic
     - Logic supply and ground of ``tune_ctrl``
   * - clk_ref
     - in
     - vddd
     - 1 MHz reference clock
   * - rst_n
     - in
     - vddd
     - Asynchronous reset, active low, released synchronously
   * - test_en
     - in
     - vddd
     - Freezes the code, captures it and routes osc/4 to osc_out
   * - test_clk
     - in
     - vddd
     - Shift clock of the test port, up to 10 MHz
   * - test_in
     - in
     - vddd
     - Forced code in, MSB first
   * - force_en
     - in
     - vddd
     - Loads the shifted code into the DAC code and overrides the search
   * - test_out
     - out
     - vddd
     - Captured code out, MSB first
   * - osc_out
     - out
     - vddd
     - osc/4 while test_en is high, low otherwise
   * - lock
     - out
     - vddd
     - High while the loop is locked

Operating conditions
--------------------

The figures in the results hold under the conditions that the testbenches
apply, listed here.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Condition
   * - Analog supply vdd
     - 1.08 to 1.32 V, 1.2 V typical
   * - Logic supply vddd
     - Equal to vdd at every sign-off corner
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - Corners
     - tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C,
       worst-case passives), ff_cold and ff_hot (1.32 V, -40 and 85 C,
       best-case passives)
   * - Mismatch
     - 20 fixed seeds at tt
   * - Reference current
     - 10 uA into iref from a current source, with 10 MOhm from vdd across it
   * - Reference clock
     - clk_ref and the test pins driven with 2 ns edges through 1 kOhm
   * - Input source
     - An ideal quadrature source behind 2 kOhm and 0.5 pF on each pin,
       referred to the macro's own vcm
   * - Input common mode
     - vcm, 0.70 V at 1.2 V
   * - Input level
     - 100 mVpp differential for HD3, 50 mVpp differential for the tones of
       the loop testbench, small signal otherwise
   * - Output load
     - The gate of an sg13_lv_nmos (W 10 um, L 0.5 um) and 50 fF on each
       output pin

Tuning loop
-----------

After reset the code is 64 and lock is low. The loop then runs on its own:

- A window lasts exactly 32 clk_ref cycles, 32 us, and counts the rising
  edges of osc. The count saturates at 511. The first window after reset is
  discarded.
- While searching, the code steps down by one after a count above 128, up by
  one after a count below 128, and holds at 128.
- lock is set at the first count of 127 to 129, or at the first reversal of
  the step direction. A window whose count is 127 or 129 still steps the code
  once, at the edge that sets lock.
- While locked, the code steps only on counts of 126 or less and 130 or more.
- lock clears after two steps in a row in one direction, and on reset,
  test_en or force_en.
- The code saturates at 0 and 127. A code held at a rail with its count out
  of band never reports lock.

The oscillator drives a free-running 12-bit Gray counter that clk_ref
samples through two flops, so a stopped oscillator reads a count of 0. Each
window therefore also counts two reference cycles at the code before the
last step.

One count is 0.8% of the centre, so the band of 127 to 129 alone allows a
centre error of about 0.8% either way. The tuned testbench takes as locked
codes every code whose count lies within 127 to 129, or the nearest code on
each side. In its runs of 21 Dec 2026 these were codes 59 to 61 at tt and 85
to 88 at ss_cold. In the CI run of 20 Dec 2026 the fast cold corner locked
near code 8 and the slow hot corner near code 120, where the DAC has its
least margin. Both are about 56 codes from the reset code, so the search
from reset takes about 57 windows (1.8 ms) there.

Test port
---------

The test port follows one protocol. Raising test_en freezes the code, copies
it into a capture register and routes osc/4 to osc_out. After a quiet time,
seven test_clk edges shift the capture out on test_out while the code to be
forced shifts in from test_in, both MSB first. Raising force_en, after
another quiet time, loads the shift register into the code and the capture,
so a second shift reads back the code applied. When force_en and test_en
fall, the search resumes from the forced code.

test_en and force_en act at the third clk_ref edge after they rise, which is
why the quiet times are 4 us. test_in is sampled on the rising edge of
test_clk. test_out changes after each rising edge, so it must be read before
the next one. The shift register is clocked by test_clk alone and is cleared
only by rst_n.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Step
     - Action
     - Timing
     - Loop testbench on transistors
   * - 1
     - Release rst_n
     - The logic leaves reset at the second clk_ref edge
     - 1 us
   * - 2
     - Raise test_en
     - Code frozen at the second clk_ref edge and captured at the third,
       lock low
     - 1.5 us
   * - 3
     - Quiet time, test_clk low
     - At least 4 us after test_en rises
     - Not kept (see below)
   * - 4
     - Seven test_clk pulses, with test_out read and test_in set before
       each rising edge
     - test_clk up to 10 MHz
     - 5 MHz, rising edges from 2.3 to 3.5 us, test_in set 100 ns before
       each
   * - 5
     - Raise force_en, test_en still high
     - Code and capture loaded at the third clk_ref edge, test_clk quiet for
       4 us
     - 4 us, and the forced code reaches the DAC at 6.5 us
   * - 6
     - Optional second shift of seven pulses reads back the applied code
     - As step 4, after the quiet time
     - Not driven
   * - 7
     - Lower force_en and test_en
     - The search resumes from the forced code, and its first window starts
       two clk_ref edges later
     - 9 us

The loop testbench uses the port only to force a code. It shifts the code in
before test_en has reached the logic, which is enough to force because the
shift register does not wait for test_en, but it does not read test_out. The
read-back of forced codes is checked with the protocol's timing by the
logic testbench around the real-number model (the logic_readback row), and
on the RTL and the mapped netlist by the Icarus testbenches of ``make
logic-test``, not on transistors.

Integration notes
-----------------

- The mixer outputs must be biased at vcm. vcm is a reference, not a supply.
  The testbenches draw no DC current from it, since the mixer model is
  referred to it through the source resistors and the inputs are gates.
- iref takes 10 uA from a current source. Every bias of the macro scales
  with it, and the tuning loop corrects a reference error only within the
  DAC range, whose margin is the dac_range figure of the results.
- vdd/vss and vddd/vssd are separate pins. The code bits cross from the logic
  into the DAC, whose inverters and steering switches sit on vdd. Every
  sign-off corner keeps the two supplies equal. The blocks (DAC, bias, vcm,
  start-up, common-mode loops and the drawn core) were also run once outside
  CI at tt with one supply at 1.08 V and the other at 1.32 V, and held their
  rows. The tuning loop and the tuned filter have not been run with the
  supplies apart.
- clk_ref sets the centre. The loop tunes the oscillator to 128 edges in 32
  reference cycles, so a reference 1% fast tunes the filter 1% high.
- The tester must hold test_clk low during reset and keep the quiet times of
  the test port. While test_en is high, osc_out carries osc/4 (1 MHz at
  lock), and the search is stopped.
- After the supply ramp the macro needs the start-up time of the startup
  row, and then the search from code 64 (see the tuning loop). On the
  real-number model the search from reset took 4 windows at tt and 57 at
  ss_hot and ff_cold, where the locked code lies furthest from 64, against
  a limit of 100; from any starting code at tt it took at most 65.

Drawn core
----------

The drawn core is the complex biquad, ``nelif_biquad``: both branches with
their detectors, node-1 loads and capacitors. A Magic Tcl script places it
from the kit's device generators, with I and Q as mirror images,
common-centroid input and detector pairs, and interleaved unit MIM arrays.
It measures 611 by 509 um (310,780 um2).

In the CI run of f71f99c (21 Dec 2026), ``signoff run
signoff/nelif_core.toml`` ended with SIGNOFF PASS. The core has zero DRC
errors and matches its schematic in LVS. Its planted dropped connection
fails LVS, and its planted cross-coupling fault fails the core's image
rejection row at every corner.

.. include:: plots/layout.rst

Results
-------

The limits are the specification's. Each figure names its source:

- *extracted core*: the drawn core's extracted netlist, with its parallel
  fingers merged, inside the whole macro on transistors.
- *schematic with loads*: the hand-written biquad with the extracted nodes'
  capacitance added, inside the whole macro on transistors.
- *schematic*: the macro without its filter, all schematic. The lock rows
  run this way, because the filter is outside the loop and loads its bias
  lines only with gates.
- *schematic core*: the common-mode loops are opened in the biquad's
  schematic, since a loop cannot be split in the flat extracted netlist.
- *model*, *logic* and *logic flow*: the real-number model, the logic
  testbench around it, and the stock OpenROAD flow on ``tune_ctrl``.

Figures of the CI run
~~~~~~~~~~~~~~~~~~~~~

The table under "Figures at every corner" gives the figures of the CI run
of commit f71f99c (21 Dec 2026, ``signoff run`` under ``make check`` on a
clean clone), which ended SIGNOFF OPEN for ``signoff/nelif.toml`` with
every failed row in ``signoff/pending``, and SIGNOFF PASS for
``signoff/nelif_core.toml``.

Three rows are not met, the binding row centre_tuned and the project's own
rows centre_tuned_mismatch and bandwidth:

- The tuned centre is 13.71% high at ss_cold, 5.00% at ss_hot and 4.84% at
  ff_hot, against 4%. The oscillator's comparator reverses about 10 ns late,
  and its ladder absorbs that delay only at tt. At ss_cold the locked codes
  were 85 to 88, and code 88 counted 128.75 periods a window.
- Under mismatch at tt the centre error spreads from 0.69 to 12.35%, with 10
  of 20 samples outside 4%. The oscillator's two threshold pairs spread its
  period by 7.3% (one sigma).
- The bandwidth follows the centre, 1.260 MHz at ss_cold and 1.179 MHz at
  ss_hot against at most 1.166 MHz.

``signoff/pending`` gives the reasons and the three attempts for every open
row.

Note the following about the figures:

- The noise is an estimate from .noise. ngspice has no periodic noise
  analysis, and the loop is clocked.
- The power adds the logic's supply current from the mapped netlist over
  1 us of counting, an estimate, to the analog current over one window.
- lock_hold is 1 at every corner because the logic still searches in the
  window that sets lock, so a count of 127 or 129 steps the code once at
  the edge that sets lock.
- The loop rows come from two transients at each corner, with
  ``tune_ctrl`` in d_cosim and the test port forcing a code until 9 us. The
  lock part is forced one code below the lowest locked code and read window
  by window until lock, and the window in which lock rises gives the hold.
  The function part runs the whole macro forced at the lowest locked code
  with the wanted tone and then the image, each read over 5 periods while
  the loop runs.
- The model rows run the real-number model in Icarus on a table that the
  model testbench makes at the same corner: the oscillator's frequency at
  every eighth code and around lock from transients of the oscillator with
  its bias and DAC, and the centre, Q and gain from .ac of the whole macro
  with the extracted core. The model locks at the transistors' own code at
  every corner, so model_agreement is the error of the model's filter at
  that code.
- signoff marks the tuned rows "on the schematic" in its own tables, because
  every cell of the macro except the drawn core is simulated from its
  schematic. The tuned testbench stops when its netlist holds no extracted
  core.

Figures at every corner
~~~~~~~~~~~~~~~~~~~~~~~

The table below is generated from the output folders of the CI run named
above by ``scripts/datasheet_table.tcl`` (``make datasheet-table``), and
its title names the run folders and their date. The plots are drawn from
the same run folders by ``scripts/datasheet_plots.py`` (``make plots``),
and each caption names its run.

.. include:: datasheet_results.rst

.. include:: plots/response.rst

.. include:: plots/model.rst

.. include:: plots/lock.rst
