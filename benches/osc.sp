* nelif oscillator at code 64: period, overshoot and reversal delay

.include spice/nelif_osc.sp

* SUPPLIES AND REFERENCE
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vlogic vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdd iref 10u
rref vdd iref 10meg

* CODE 64 THROUGH KIT BUFFERS
xbuf0 code0 0 vddd 0 sg13g2_buf_1
xbuf1 code1 0 vddd 0 sg13g2_buf_1
xbuf2 code2 0 vddd 0 sg13g2_buf_1
xbuf3 code3 0 vddd 0 sg13g2_buf_1
xbuf4 code4 0 vddd 0 sg13g2_buf_1
xbuf5 code5 0 vddd 0 sg13g2_buf_1
xbuf6 code6 vddd vddd 0 sg13g2_buf_1

* OSCILLATOR AND ITS BIAS
* The blocks and wire loads of the top level, without the filter
xbias iref ibdac ibvcm ibcmp ladbot ladtop vdd 0 nelif_bias
xdac vbn code0 code1 code2 code3 code4 code5 code6 ibdac vdd 0 nelif_dac
xvcm vcm ibvcm vdd 0 vcm nelif_vcm
xcas vcas vcm vbn vdd 0 nelif_casbias
xosc osc vcm vcas vbn ladtop ladbot ibcmp vdd 0 nelif_osc
xwvcm vcm 0 cparasitic c=150f
xwvcas vcas 0 cparasitic c=100f
xwvbn vbn 0 cparasitic c=150f

.control
save v(osc) v(vdd) v(ladtop) v(ladbot) v(xosc.intp) v(xosc.intn)
tran 0.1n 4u 0 0.25n uic

* PERIOD
* The integrator's common mode settles within 3 us at every corner, so
* the figures come from the periods after it.
let half = vecmax(v(vdd)) / 2
meas tran osc_first when v(osc)=$&half rise=1 from=3u
meas tran osc_third when v(osc)=$&half rise=3 from=3u
let period_ns = (osc_third - osc_first) / 2 * 1e9

* REVERSAL DELAY
* Each ramp is taken 30 ns after the previous reversal, clear of the
* ringing there. The crossing of each threshold is extrapolated from the ramp 4 mV and
* 2 mV short of it, because a comparator offset can reverse the ramp just
* before the tap itself. The reversal is the extremum of the differential
* ramp, where the OTA's output current changes sign. The comparator's
* offset moves the up and down delays in opposite directions, so their
* mean is the delay that sets the period.
let ramp = v(xosc.intp) - v(xosc.intn)
let slope = deriv(ramp)
let above_upper = v(xosc.intp) - v(ladtop)
let above_lower = v(xosc.intp) - v(ladbot)
let up_start = osc_first + 30n
meas tran up_far when above_upper=-4m rise=1 from=$&up_start
meas tran up_near when above_upper=-2m rise=1 from=$&up_start
let up_cross = 2 * up_near - up_far
meas tran up_turn when slope=0 fall=1 from=$&up_near
meas tran up_threshold find v(ladtop) at=$&up_far
let up_end = up_turn + 10n
meas tran up_peak max v(xosc.intp) from=$&up_near to=$&up_end
let down_start = up_turn + 30n
meas tran down_far when above_lower=4m fall=1 from=$&down_start
meas tran down_near when above_lower=2m fall=1 from=$&down_start
let down_cross = 2 * down_near - down_far
meas tran down_turn when slope=0 rise=1 from=$&down_near
meas tran down_threshold find v(ladbot) at=$&down_far
let down_end = down_turn + 10n
meas tran down_peak min v(xosc.intp) from=$&down_near to=$&down_end
let delay_up_ns = (up_turn - up_cross) * 1e9
let delay_down_ns = (down_turn - down_cross) * 1e9
let delay_ns = (delay_up_ns + delay_down_ns) / 2
let overshoot_up_mv = (up_peak - up_threshold) * 1e3
let overshoot_down_mv = (down_threshold - down_peak) * 1e3

echo "period_ns = $&period_ns"
echo "delay_ns = $&delay_ns"
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
echo "overshoot_up_mv = $&overshoot_up_mv"
echo "overshoot_down_mv = $&overshoot_down_mv"
.endc

.end
