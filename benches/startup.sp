* nelif start-up from a 1 us supply ramp

.include spice/nelif_biquad.sp
.include spice/nelif_osc.sp
.include spice/nelif_top.sp

* SUPPLIES AND REFERENCE
* The reference is on from the start, as in the other benches: a ramped
* reference current stopped ngspice on 'timestep too small'.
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

xmacro in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref
+ code0 code1 code2 code3 code4 code5 code6 osc vdd 0 nelif_top

* MIXERS AT REST
rsip vcm in_ip 2k noisy=0
rsin vcm in_in 2k noisy=0
rsqp vcm in_qp 2k noisy=0
rsqn vcm in_qn 2k noisy=0
csip in_ip 0 0.5p
csin in_in 0 0.5p
csqp in_qp 0 0.5p
csqn in_qn 0 0.5p

* LIMITER
xlim_out_ip 0 out_ip 0 0 sg13_lv_nmos w=10u l=0.5u
xlim_out_in 0 out_in 0 0 sg13_lv_nmos w=10u l=0.5u
xlim_out_qp 0 out_qp 0 0 sg13_lv_nmos w=10u l=0.5u
xlim_out_qn 0 out_qn 0 0 sg13_lv_nmos w=10u l=0.5u
clim_out_ip out_ip 0 50f
clim_out_in out_in 0 50f
clim_out_qp out_qp 0 50f
clim_out_qn out_qn 0 50f

* With the default truncation tolerance a Newton solve across a comparator
* edge diverged now and then and stopped the run on 'timestep too small'
* (ss_cold and ff_cold). trtol = 1 takes shorter steps into the edges.
.option trtol=1

.control
save v(vdd) v(vcm) v(osc) v(out_ip) v(out_in) v(out_qp) v(out_qn)
+ v(xmacro.xfilter.n1ip) v(xmacro.xfilter.n1in) v(xmacro.xfilter.n1qp) v(xmacro.xfilter.n1qn)
tran 2n 12u 0 10n uic

* FINAL VALUES
* Each quantity counts as settled once it stays in its band up to the end.
* Its final value is the mean of the last microsecond, so a quantity that
* still leaves the band after 11 us has not settled. The settle times are
* taken from vectors, because a 'meas when' that finds nothing would fail
* the run instead of reporting an unsettled macro.
let cm_node1_i = (v(xmacro.xfilter.n1ip) + v(xmacro.xfilter.n1in)) / 2
let cm_node1_q = (v(xmacro.xfilter.n1qp) + v(xmacro.xfilter.n1qn)) / 2
let cm_node2_i = (v(out_ip) + v(out_in)) / 2
let cm_node2_q = (v(out_qp) + v(out_qn)) / 2
meas tran vcm_final_v avg v(vcm) from=11u to=12u
meas tran node1_i_final_v avg cm_node1_i from=11u to=12u
meas tran node1_q_final_v avg cm_node1_q from=11u to=12u
meas tran node2_i_final_v avg cm_node2_i from=11u to=12u
meas tran node2_q_final_v avg cm_node2_q from=11u to=12u

* LAST TIME OUTSIDE EACH BAND
let outside_vcm = abs(v(vcm) - vcm_final_v) gt 0.01 * vcm_final_v
let outside_node1_i = abs(cm_node1_i - node1_i_final_v) gt 0.01
let outside_node1_q = abs(cm_node1_q - node1_q_final_v) gt 0.01
let outside_node2_i = abs(cm_node2_i - node2_i_final_v) gt 0.01
let outside_node2_q = abs(cm_node2_q - node2_q_final_v) gt 0.01
let vcm_settle_us = vecmax(time * outside_vcm) * 1e6
let node1_settle_us = vecmax(time * ((outside_node1_i + outside_node1_q) gt 0)) * 1e6
let node2_settle_us = vecmax(time * ((outside_node2_i + outside_node2_q) gt 0)) * 1e6

* OSCILLATOR EDGES
let osc_threshold = vecmax(v(vdd)) / 2
let osc_high = v(osc) gt osc_threshold
let points = length(osc_high)
let osc_rising = osc_high[1,points-1] * (1 - osc_high[0,points-2])
let osc_late = time[1,points-1] ge 11u
let osc_edges = mean(osc_rising) * length(osc_rising)
let osc_late_edges = mean(osc_rising * osc_late) * length(osc_rising)
let osc_fifth_us = 100
if osc_edges ge 5
  meas tran osc_fifth_rise when v(osc)=$&osc_threshold rise=5
  let osc_fifth_us = osc_fifth_rise * 1e6
end

* SETTLE TIME
* ngspice has no two-argument max, so (a + b + |a - b|) / 2 stands in.
let node_settle_us = (node1_settle_us + node2_settle_us + abs(node1_settle_us - node2_settle_us)) / 2
let cm_settle_us = (vcm_settle_us + node_settle_us + abs(vcm_settle_us - node_settle_us)) / 2
let settle_us = (cm_settle_us + osc_fifth_us + abs(cm_settle_us - osc_fifth_us)) / 2
if cm_settle_us ge 11
  echo "startup: a common mode still leaves its band in the last microsecond"
  let settle_us = 100
end
if osc_late_edges lt 2
  echo "startup: the oscillator does not run at the end of the run"
  let settle_us = 100
end
echo "vcm_settle_us = $&vcm_settle_us"
echo "node1_settle_us = $&node1_settle_us"
echo "node2_settle_us = $&node2_settle_us"
echo "osc_fifth_rise_us = $&osc_fifth_us"
echo "osc_edges = $&osc_edges"
echo "settle_us = $&settle_us"
.endc

.end
