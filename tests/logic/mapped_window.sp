Mapped tune_ctrl in kit cells over one window at tt
* Needs make logic-build and the start-up file that make logic-mapped writes.
* Reset ends at 1.5 us, the logic leaves reset at the 3 us edge, and the first
* window runs from 3 us to 35 us at the reset code 64.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include build/logic/tune_ctrl_mapped.sp
.param vddd=1.2
.temp 27
.option method=gear reltol=1e-4

* SUPPLY
vvddd vddd 0 {vddd}

* CLOCKS AND RESET
vclk clk_source 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
rclk clk_source clk_ref 1k
vosc osc_source 0 pulse(0 {vddd} 37n 2n 2n 123n 250n)
rosc osc_source osc 1k
vrst rst_n 0 pwl(0 0 1.5u 0 1.502u {vddd})

* LOGIC
* Test pins held low
xlogic clk_ref rst_n osc 0 0 0 0
+ code0 code1 code2 code3 code4 code5 code6 test_out osc_out lock vddd 0 tune_ctrl_mapped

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
* The progress lines show how far a run got if it stops early
unset norefvalue
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(lock) v(test_out) v(osc_out) i(vvddd)
tran 1n 36u
let failures = 0

* A transient that stops early still leaves vectors that measures accept
let simulated = time[length(time) - 1]
if simulated lt 35.9u
  echo "FAIL: the transient stopped at $&simulated s"
  let failures = failures + 1
end

meas tran window_current avg i(vvddd) from=3u to=35u
if window_current ge 0
  echo "FAIL: no average supply current over the window"
  let failures = failures + 1
end
let logic_vddd_ua = -1e6 * window_current
let logic_power_uw = logic_vddd_ua * 1.2
echo "logic_vddd_ua = $&logic_vddd_ua"
echo "logic_power_uw = $&logic_power_uw"

* OUTPUTS AT THE END OF THE WINDOW
meas tran code0_end find v(code0) at=35.5u
meas tran code1_end find v(code1) at=35.5u
meas tran code2_end find v(code2) at=35.5u
meas tran code3_end find v(code3) at=35.5u
meas tran code4_end find v(code4) at=35.5u
meas tran code5_end find v(code5) at=35.5u
meas tran code6_end find v(code6) at=35.5u
meas tran lock_end find v(lock) at=35.5u
meas tran test_out_end find v(test_out) at=35.5u
meas tran osc_out_max max v(osc_out) from=3u to=36u
let code_end = (code0_end gt 0.6) + 2 * (code1_end gt 0.6) + 4 * (code2_end gt 0.6)
let code_end = code_end + 8 * (code3_end gt 0.6) + 16 * (code4_end gt 0.6)
let code_end = code_end + 32 * (code5_end gt 0.6) + 64 * (code6_end gt 0.6)
echo "code at the end of the window = $&code_end"
if code_end ne 64
  echo "FAIL: code $&code_end, expected the reset code 64"
  let failures = failures + 1
end
if lock_end gt 0.6
  echo "FAIL: lock high after the first window"
  let failures = failures + 1
end
if test_out_end lt 0.6
  echo "FAIL: test_out low, expected bit 6 of the reset capture"
  let failures = failures + 1
end
if osc_out_max gt 0.6
  echo "FAIL: osc_out pulses with test_en low"
  let failures = failures + 1
end
echo "failures = $&failures"
.endc

.end
