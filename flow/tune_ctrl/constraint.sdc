current_design tune_ctrl

# CLOCKS
# osc is timed at 20 MHz, about twice its fastest. At ff_cold the loop locks
# near code 8 at 4 MHz, and the count rises about 0.75% a code, so code 127
# runs near 4 MHz * 1.0075^119 = 9.7 MHz; the model bench measured 7.2 MHz
# there in the CI run of 21 Dec 2026.
create_clock -name osc -period 50 [get_ports osc]
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name test_clk -period 100 [get_ports test_clk]

# The clocks are unrelated. Every crossing goes through the Gray counter's
# sampler, the test control synchronisers or the test port's quiet time.
set_clock_groups -asynchronous -group osc -group clk_ref -group test_clk

# PORTS
# rst_n is released through the synchronisers, and the test_clk flops that
# take it directly see no edge during reset.
set_input_delay 0 -clock clk_ref [get_ports rst_n]
set_false_path -from [get_ports rst_n]
# Every other pin leaves a fifth of its clock's period to the logic outside
set_input_delay 200 -clock clk_ref [get_ports {test_en force_en}]
set_input_delay 20 -clock test_clk [get_ports test_in]
set_output_delay 200 -clock clk_ref [get_ports {code[*] lock}]
set_output_delay 20 -clock test_clk [get_ports test_out]
set_output_delay 10 -clock osc [get_ports osc_out]
set_load 0.01 [all_outputs]
