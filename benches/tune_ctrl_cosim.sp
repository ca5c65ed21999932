* The including deck defines the parameter vddd, includes the kit's
* sg13g2_stdcell.spice and has vssd at ground, because the bridges swing
* from ground to vddd.
* build/logic/tune_ctrl_vvp.sp, written by make logic-build, holds the
* absolute path of the compiled model. ngspice finds it from the project
* root or through a sourcepath that holds the root, as signoff's start-up
* file has it. The vvp parameter of an instance overrides the path.
* A model that d_cosim cannot open is no error in ngspice. The outputs stay
* low or the run hangs, so a bench checks that the code moves and runs under
* a time limit.
* remcirc does not clear the HDL state (Ngspice User's Manual, Digital
* devices defined by a Hardware Description Language), so a deck runs one
* transient per ngspice process.

.include build/logic/tune_ctrl_vvp.sp

.subckt tune_ctrl_cosim clk_ref rst_n osc test_en test_clk test_in force_en
+ code0 code1 code2 code3 code4 code5 code6 test_out osc_out lock vddd vssd
+ vvp={tune_ctrl_vvp}

* OSCILLATOR INPUT
xosc_buf osc_kit osc vddd vssd sg13g2_buf_1

* INPUT BRIDGES
ainputs [clk_ref rst_n osc_kit test_en test_clk test_in force_en]
+ [d_clk_ref_raw d_rst_n_raw d_osc_raw d_test_en_raw d_test_clk_raw d_test_in_raw d_force_en_raw]
+ tune_ctrl_adc
.model tune_ctrl_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* INITIAL EVENTS
* d_cosim hands Icarus an input only when it changes, so a pin held from
* time 0 (rst_n low, a test pin tied off) stays X in the logic, and reset
* never reaches the flops. Every input is inverted for the first 10 ns,
* which gives each one an event that carries its real level.
vinitial initial 0 pwl(0 {vddd} 10n {vddd} 10.01n 0)
ainitial [initial] [d_initial] tune_ctrl_adc
axor_clk_ref [d_clk_ref_raw d_initial] d_clk_ref tune_ctrl_xor
axor_rst_n [d_rst_n_raw d_initial] d_rst_n tune_ctrl_xor
axor_osc [d_osc_raw d_initial] d_osc tune_ctrl_xor
axor_test_en [d_test_en_raw d_initial] d_test_en tune_ctrl_xor
axor_test_clk [d_test_clk_raw d_initial] d_test_clk tune_ctrl_xor
axor_test_in [d_test_in_raw d_initial] d_test_in tune_ctrl_xor
axor_force_en [d_force_en_raw d_initial] d_force_en tune_ctrl_xor
.model tune_ctrl_xor d_xor(rise_delay=1p fall_delay=1p)

* LOGIC
* Outputs follow the module's port order, with the code MSB first.
alogic [d_clk_ref d_rst_n d_osc d_test_en d_test_clk d_test_in d_force_en]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_test_out d_osc_out d_lock]
+ tune_ctrl_logic
.model tune_ctrl_logic d_cosim(simulation="ivlng" sim_args=[{vvp}] delay=10p)

* OUTPUT BRIDGES
* The 100 ps ramps only drive the kit buffers, which shape the real edges.
aoutputs [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_test_out d_osc_out d_lock]
+ [a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_code6 a_test_out a_osc_out a_lock]
+ tune_ctrl_dac
.model tune_ctrl_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xcode0_buf code0 a_code0 vddd vssd sg13g2_buf_1
xcode1_buf code1 a_code1 vddd vssd sg13g2_buf_1
xcode2_buf code2 a_code2 vddd vssd sg13g2_buf_1
xcode3_buf code3 a_code3 vddd vssd sg13g2_buf_1
xcode4_buf code4 a_code4 vddd vssd sg13g2_buf_1
xcode5_buf code5 a_code5 vddd vssd sg13g2_buf_1
xcode6_buf code6 a_code6 vddd vssd sg13g2_buf_1
xtest_out_buf test_out a_test_out vddd vssd sg13g2_buf_1
xosc_out_buf osc_out a_osc_out vddd vssd sg13g2_buf_1
xlock_buf lock a_lock vddd vssd sg13g2_buf_1

.ends tune_ctrl_cosim
