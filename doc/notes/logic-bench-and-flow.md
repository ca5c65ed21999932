# Logic bench and stock flow of tune_ctrl

The logic bench runs tune_ctrl inside the real-number model in Icarus and checks every window that may step against the search rule, beside the reset, test port and oscillator sequences. The flow bench takes tune_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 and times the final netlist in OpenSTA at the slow and fast corners. These are the failures we met while building them.

## Unknown outputs in the reset time step

The first run of the logic bench gave reset_unknowns = 2, for test_out and osc_out. Both were read in the same time step in which rst_n fell. Their reset reaches them through the reference domain's synchroniser and test_mode, in later delta cycles of that step, so for a moment they still held their power-up value. One picosecond later every output was known. The monitor now starts 1 ps after rst_n falls, and any unknown output bit from then to the end of the run counts.

## A faulty design that never reached the summary

With the planted count comparison fault the code ran down to 0, and the dead oscillator part waited for code 80 forever. The watchdog stopped the run with no summary lines, so the bench exited with an error. A planted fault that crashes the bench is not a caught fault. Every wait is now bounded by a number of windows, and a wait that runs out is itself a failure. Under the fault the bench now reaches its summary with 82 failures, with the table that the model bench wrote at tt.

The window checker fails every window under that fault, and its messages hid the sequence's own. It prints the first five and counts the rest.

## Lock fell once after it first rose

With the model bench's table at tt, the search from code 64 counted 129, stepped to 63 and set lock at the same edge. Code 63 then counted 130, because a window count moves by one with the oscillator's phase, so the code stepped again and the second step in one direction cleared lock. Code 62 counted 129 and set lock again, and 61 held it with counts of 128 and 129. This follows the logic's rules, so the bench does not fail on it. It checks that lock is high and the code unchanged over four windows after four windows of settling. Note that the code settled two codes from the one at which lock first rose. The lock_hold row limits the excursion to one code, but the loop bench starts its hold part at the lowest locked code, not from reset, so it does not see this case.

## Yosys reader

Yosys's own SystemVerilog reader stops at the `for (int i ...)` loop in the Gray conversion function of tune_ctrl.sv. The flow uses the slang front end (`SYNTH_HDL_FRONTEND = slang`), as the project's own synthesis script does.

## rst_n in OpenSTA

rst_n is a false path, but check_setup still warned that it had no input delay. The constraints give it one against clk_ref as well, so that the bench can treat every check_setup warning as an error.

## DRC with the kit's minimal deck

The detailed router ends with 0 violations and the antenna check with 0 nets. The stock `make drc` target, run once by hand on an earlier run of this flow (before rst_n got its input delay), reported 15 errors from the kit's minimal KLayout deck. All of them are density or coverage rules that the deck measures over the whole chip (Activ, GatPoly, Metal1 to Metal5 and the top metals). With the flow's metal fill (`USE_FILL = 1`) 11 remained. A 207 um macro can't meet a chip's density alone, so these are left to the chip's fill and are not counted in route_violations.
