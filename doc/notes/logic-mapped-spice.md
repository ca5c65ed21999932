# SPICE netlist of the mapped logic

scripts/synth_tune_ctrl.tcl maps tune_ctrl to the kit's typical library and writes build/logic/tune_ctrl_mapped.v and build/logic/tune_ctrl_mapped.sp for the power bench.

## Failure

The first netlists from write_spice could not be used as they were.

- write_spice orders the nets of a cell instance by the ports of the cell's module. After dfflibmap and abc the kit cells had no module at all. The blackboxes that read_liberty makes put the inputs first (`sg13g2_inv_1 (A, Y)`, `sg13g2_dfrbpq_1 (CLK, D, Q, RESET_B)`), while the kit's SPICE has `Y A VDD VSS` and `Q CLK D RESET_B VDD VSS`. Every instance would have been wired wrong, and without supplies.
- `check -assert` found ten outputs "used but with no driver", because without a cell module Yosys does not know which pins drive.
- write_spice writes the top level flat, with no .subckt line, and names bus bits code_N_.

## Fix

- The Liberty cells are read as blackboxes for synthesis and for `check -assert`.
- Before write_spice they are replaced by blackboxes built from the `.subckt` lines of the kit's sg13g2_stdcell.spice, so every instance line takes exactly the kit's port order. VDD and VSS of every cell are tied to new vddd and vssd ports.
- The script wraps the netlist in `.subckt tune_ctrl_mapped` with the pin order of the d_cosim wrapper and code0 to code6 as bit pins.
- Before writing, the script checks every instance line against the kit's port list: the cell exists, the number of nets matches, and VDD and VSS sit on vddd and vssd. It also checks that every pin reaches a cell and that write_spice put in no jumper or source. Any miss stops the script with an error, and neither product is replaced.
