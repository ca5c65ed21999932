Check of tune_ctrl in d_cosim: search, lock and forced-code readback at tt
* Needs make logic-build and a start-up file that loads the kit's OSDI models
* and puts the kit's model folder, its sg13g2_stdcell spice folder and the
* project root on the sourcepath (make logic-cosim writes one).

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include benches/tune_ctrl_cosim.sp
.param vddd=1.2
.temp 27
.option method=gear reltol=1e-4

* SUPPLY
vvddd vddd 0 {vddd}

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
rclk clk_source clk_ref 1k
vrst rst_n 0 pwl(0 0 3.5u 0 3.502u {vddd})

* OSCILLATOR STIMULUS
* 3.9 MHz until 68 us, then 4.1 MHz, each through a kit buffer
vslow slow_source 0 pulse(0 {vddd} 13n 2n 2n {0.5/3.9meg - 2n} {1/3.9meg})
vfast fast_source 0 pulse(0 {vddd} 37n 2n 2n {0.5/4.1meg - 2n} {1/4.1meg})
rslow slow_source slow_in 1k
rfast fast_source fast_in 1k
xslow_buf slow slow_in vddd 0 sg13g2_buf_1
xfast_buf fast fast_in vddd 0 sg13g2_buf_1
vselect select 0 pwl(0 0 68u 0 68.002u {vddd})
xosc_mux osc slow fast select vddd 0 sg13g2_mux2_1

* TEST PORT
* test_en 104 to 115 us, force_en 109 to 116 us. Two shift sessions of seven
* 10 MHz edges start 4.05 us after each rising pin and shift in 42 (0101010).
vtest_en test_en 0 pwl(0 0 104u 0 104.002u {vddd} 115u {vddd} 115.002u 0)
vforce_en force_en 0 pwl(0 0 109u 0 109.002u {vddd} 116u {vddd} 116.002u 0)
vtest_clk test_clk_source 0 pwl(0 0 108.050u 0 108.052u {vddd}
+ 108.100u {vddd} 108.102u 0 108.150u 0 108.152u {vddd} 108.200u {vddd}
+ 108.202u 0 108.250u 0 108.252u {vddd} 108.300u {vddd} 108.302u 0
+ 108.350u 0 108.352u {vddd} 108.400u {vddd} 108.402u 0 108.450u 0
+ 108.452u {vddd} 108.500u {vddd} 108.502u 0 108.550u 0 108.552u {vddd}
+ 108.600u {vddd} 108.602u 0 108.650u 0 108.652u {vddd} 108.700u {vddd}
+ 108.702u 0 113.050u 0 113.052u {vddd} 113.100u {vddd} 113.102u 0
+ 113.150u 0 113.152u {vddd} 113.200u {vddd} 113.202u 0 113.250u 0
+ 113.252u {vddd} 113.300u {vddd} 113.302u 0 113.350u 0 113.352u {vddd}
+ 113.400u {vddd} 113.402u 0 113.450u 0 113.452u {vddd} 113.500u {vddd}
+ 113.502u 0 113.550u 0 113.552u {vddd} 113.600u {vddd} 113.602u 0
+ 113.650u 0 113.652u {vddd} 113.700u {vddd} 113.702u 0)
rtest_clk test_clk_source test_clk 1k
vtest_in test_in 0 pwl(0 0 108.100u 0 108.102u {vddd} 108.200u {vddd}
+ 108.202u 0 108.300u 0 108.302u {vddd} 108.400u {vddd} 108.402u 0
+ 108.500u 0 108.502u {vddd} 108.600u {vddd} 108.602u 0 113.100u 0
+ 113.102u {vddd} 113.200u {vddd} 113.202u 0 113.300u 0 113.302u {vddd}
+ 113.400u {vddd} 113.402u 0 113.500u 0 113.502u {vddd} 113.600u {vddd}
+ 113.602u 0)

* LOGIC
xlogic clk_ref rst_n osc test_en test_clk test_in force_en
+ code0 code1 code2 code3 code4 code5 code6 test_out osc_out lock vddd 0 tune_ctrl_cosim

* LOADS
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
ccode6 code6 0 10f
ctest_out test_out 0 50f
cosc_out osc_out 0 50f
clock lock 0 50f

.control
set norefvalue
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(lock) v(test_out) v(osc_out) v(vddd)
tran 1n 156u
let simulated = time[length(time) - 1]
set simulated_end = "$&simulated"
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(lock) v(test_out) v(osc_out) v(vddd)
let threshold = 0.5 * v(vddd)[0]
let failures = 0

* A transient that stops early still leaves vectors to sample
if $simulated_end lt 155.9u
  echo "FAIL: the transient stopped at $simulated_end s"
  let failures = failures + 1
end

* CODE AND LOCK
* Windows end at 37 us and every 32 us after it. The force reaches the code
* near 112 us, and the first window after the release ends near 150 us.
compose check_time values 20u 85u 102.5u 111u 114.9u 145u 155u
compose check_code values 64 65 64 64 42 42 41
compose check_lock values 0 0 1 0 0 0 0
let index = 0
while index < length(check_time)
  let sample = floor(check_time[index] / 1n + 0.5)
  let code_now = (v(code0)[sample] gt threshold) + 2 * (v(code1)[sample] gt threshold)
  let code_now = code_now + 4 * (v(code2)[sample] gt threshold) + 8 * (v(code3)[sample] gt threshold)
  let code_now = code_now + 16 * (v(code4)[sample] gt threshold) + 32 * (v(code5)[sample] gt threshold)
  let code_now = code_now + 64 * (v(code6)[sample] gt threshold)
  let lock_now = v(lock)[sample] gt threshold
  let time_us = check_time[index] * 1e6
  let code_expected = check_code[index]
  let lock_expected = check_lock[index]
  echo "at $&time_us us: code = $&code_now, lock = $&lock_now"
  if code_now ne code_expected
    echo "FAIL: code at $&time_us us, expected $&code_expected"
    let failures = failures + 1
  end
  if lock_now ne lock_expected
    echo "FAIL: lock at $&time_us us, expected $&lock_expected"
    let failures = failures + 1
  end
  let index = index + 1
end

* READBACK
* test_out just before each rising test_clk edge, MSB first
let first_read = 0
let readback = 0
let bit = 0
while bit < 7
  let first_read = 2 * first_read + (v(test_out)[108040 + 100 * bit] gt threshold)
  let readback = 2 * readback + (v(test_out)[113040 + 100 * bit] gt threshold)
  let bit = bit + 1
end
echo "frozen code read = $&first_read"
echo "forced code read back = $&readback"
if first_read ne 64
  echo "FAIL: the first shift read $&first_read, expected the frozen code 64"
  let failures = failures + 1
end
if readback ne 42
  echo "FAIL: the forced code read back as $&readback, expected 42"
  let failures = failures + 1
end

* OSC_OUT
* osc/4 in test mode, low outside it
let osc_out_idle = maximum(v(osc_out)[10000, 103000])
let osc_out_high = maximum(v(osc_out)[110000, 112000])
let osc_out_low = minimum(v(osc_out)[110000, 112000])
echo "osc_out idle maximum = $&osc_out_idle V"
if osc_out_idle gt threshold
  echo "FAIL: osc_out pulses outside test mode"
  let failures = failures + 1
end
if osc_out_high lt threshold
  echo "FAIL: osc_out stays low in test mode"
  let failures = failures + 1
end
if osc_out_low gt threshold
  echo "FAIL: osc_out stays high in test mode"
  let failures = failures + 1
end

echo "failures = $&failures"
.endc

.end
