# Test port bit counter left unknown after reset

test_out reads the capture register through a three-bit counter in the test_clk domain. The counter selects the bit that goes out, MSB first, and wraps after seven edges so that a second shift session starts at the MSB again.

## Failure

The first version cleared the counter asynchronously with `rst_n & test_en`. In the Icarus testbench test_out was unknown after reset, and every readback failed. test_en is low from power-up, so the clear input was already low at time zero and never had a falling edge. The flop model only reacts to that edge, so the counter stayed unknown through reset and kept counting from an unknown value. Silicon would have been cleared by the level, but the specification asks for a reset test that fails on any unknown output.

## Fix

The counter is now cleared by test_mode, the synchronised copy of test_en in the clk_ref domain. That flop is cleared by the reset synchroniser, so it gets a real edge whenever rst_n falls, and the counter follows it. Its release comes two clk_ref edges after test_en rises, which is inside the 4 us quiet time, so no shift edge meets it.

The testbench monitors every output bit from the first reset on and prints reset_unknowns. It now reads 0.
