* nelif bias mirror and tuning DAC check

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vddd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/nelif_bias.sp
.include spice/nelif_dac.sp

.param code_from=64 code_step=0 tstep=1u
.param code_to={code_from+code_step}
.param vsink=0.6 vsource=0.6

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
ireference vdd iref 10u
rreference vdd iref 10meg

* BIAS AND DAC
xbias iref ib_dac ib_vcm ib_cmp isnk_lad isrc_lad vdd 0 nelif_bias
xdac vbn d0 d1 d2 d3 d4 d5 d6 ib_dac vdd 0 nelif_dac

* OTHER BIAS LOADS
vload_vcm ib_vcm 0 0.7
vload_cmp ib_cmp 0 0.35
vload_ladder_sink isnk_lad 0 0.65
vload_ladder_source isrc_lad 0 0.75

* CODE THROUGH KIT BUFFERS
* Each bit holds its code_from level until tstep and then takes its code_to level.
.param from0={floor(code_from/1)-2*floor(code_from/2)}   to0={floor(code_to/1)-2*floor(code_to/2)}
.param from1={floor(code_from/2)-2*floor(code_from/4)}   to1={floor(code_to/2)-2*floor(code_to/4)}
.param from2={floor(code_from/4)-2*floor(code_from/8)}   to2={floor(code_to/4)-2*floor(code_to/8)}
.param from3={floor(code_from/8)-2*floor(code_from/16)}  to3={floor(code_to/8)-2*floor(code_to/16)}
.param from4={floor(code_from/16)-2*floor(code_from/32)} to4={floor(code_to/16)-2*floor(code_to/32)}
.param from5={floor(code_from/32)-2*floor(code_from/64)} to5={floor(code_to/32)-2*floor(code_to/64)}
.param from6={floor(code_from/64)-2*floor(code_from/128)} to6={floor(code_to/64)-2*floor(code_to/128)}
vcode0 c0 0 pwl(0 {from0*vddd} {tstep} {from0*vddd} {tstep+2n} {to0*vddd})
vcode1 c1 0 pwl(0 {from1*vddd} {tstep} {from1*vddd} {tstep+2n} {to1*vddd})
vcode2 c2 0 pwl(0 {from2*vddd} {tstep} {from2*vddd} {tstep+2n} {to2*vddd})
vcode3 c3 0 pwl(0 {from3*vddd} {tstep} {from3*vddd} {tstep+2n} {to3*vddd})
vcode4 c4 0 pwl(0 {from4*vddd} {tstep} {from4*vddd} {tstep+2n} {to4*vddd})
vcode5 c5 0 pwl(0 {from5*vddd} {tstep} {from5*vddd} {tstep+2n} {to5*vddd})
vcode6 c6 0 pwl(0 {from6*vddd} {tstep} {from6*vddd} {tstep+2n} {to6*vddd})
xbuffer0 d0 c0 vddd 0 sg13g2_buf_1
xbuffer1 d1 c1 vddd 0 sg13g2_buf_1
xbuffer2 d2 c2 vddd 0 sg13g2_buf_1
xbuffer3 d3 c3 vddd 0 sg13g2_buf_1
xbuffer4 d4 c4 vddd 0 sg13g2_buf_1
xbuffer5 d5 c5 vddd 0 sg13g2_buf_1
xbuffer6 d6 c6 vddd 0 sg13g2_buf_1

* TAIL LOAD AND REPLICA
* The tails sit at 0.2 V at ss_cold and 0.3 V elsewhere. A B-source picks the level because
* .param cannot read the temperature.
btail tail 0 v={vdd}<1.1 && temper<0 ? 0.2 : 0.3
xtails tail vbn 0 0 sg13_lv_nmos w=520u l=3u ng=260    ; 260 tail fingers of the filter
xwire_vbn vbn 0 cparasitic c=200f
vreplica replica tail 0
xreplica replica vbn 0 0 sg13_lv_nmos w=2u l=3u ng=1

* COMPLIANCE PROBE
* A second bias instance with every output on its own source, so each can be swept alone.
vprobe_supply probe_vdd 0 {vdd}
iprobe_reference probe_vdd probe_iref 10u
rprobe_reference probe_vdd probe_iref 10meg
xprobe probe_iref probe_dac probe_vcm probe_cmp probe_ladder_sink probe_ladder_source probe_vdd 0 nelif_bias
vprobe_dac probe_dac 0 {vsink}
vprobe_vcm probe_vcm 0 {vsink}
vprobe_cmp probe_cmp 0 {vsink}
vprobe_ladder_sink probe_ladder_sink 0 {vsink}
vprobe_ladder_source probe_ladder_source 0 {vsource}

.option method=gear reltol=1e-4 seed=1

.control
set noaskquit
setplot const

* OPERATING POINT AT CODE 64
op
let idd_bias_dac = (-i(vsupply) - i(vload_ladder_source)) * 1e6
let cjd_tail = @n.xreplica.nsg13_lv_nmos[cjd]
let cjd_diode = @n.xdac.xgroup0_a.nsg13_lv_nmos[cjd]
let cjd_array = @n.xdac.xbase_lower.nsg13_lv_pmos[cjd]
let cjd_sink = @n.xbias.xcomparator_upper.nsg13_lv_nmos[cjd]
let cjd_least = vecmin(vecmin(cjd_tail, cjd_diode), vecmin(cjd_array, cjd_sink)) * 1e15
if cjd_least <= 0
  echo "ERROR: a drain junction carries no capacitance"
  set bench_failed
end
echo "vbn_code64_v = $&v(vbn)"
echo "ib_dac_pin_v = $&v(ib_dac)"
echo "idd_bias_dac_code64_ua = $&idd_bias_dac"
echo "drain_junction_least_ff = $&cjd_least"
destroy

* ALL 128 CODES
* Every analysis plot is destroyed after use, so the loop vectors stay in the constants plot.
let iu = vector(128) * 0 - 1
let vbn_code = vector(128) * 0 - 1
let idd_code = vector(128) * 0 - 1
let k = 0
while k < 128
  alterparam code_from = $&k
  reset
  op
  let iu[k] = -i(vreplica)
  let vbn_code[k] = v(vbn)
  let idd_code[k] = -i(vsupply) - i(vload_ladder_source)
  destroy
  let k = k + 1
end

if vecmin(iu) <= 0 | vecmin(vbn_code) <= 0
  echo "ERROR: a code has no operating point"
  set bench_failed
end
let iu_ua = iu * 1e6
let step_pct = vector(127)
let k = 0
while k < 127
  let step_pct[k] = 100 * (iu[k+1] / iu[k] - 1)
  let k = k + 1
end
let step_max = vecmax(step_pct)
let step_min = vecmin(step_pct)
let span = iu[127] / iu[0]
let nonmonotonic = 0
let worst_step_code = 0
let k = 0
while k < 127
  if step_pct[k] <= 0
    let nonmonotonic = nonmonotonic + 1
  end
  if step_pct[k] = step_max
    let worst_step_code = k
  end
  let k = k + 1
end

let iu_code0 = iu_ua[0]
let iu_code64 = iu_ua[64]
let iu_code127 = iu_ua[127]
let idd_code0 = idd_code[0] * 1e6
let idd_code127 = idd_code[127] * 1e6
let vbn_code0 = vbn_code[0]
let vbn_code127 = vbn_code[127]
echo "iu_code0_ua = $&iu_code0"
echo "iu_code64_ua = $&iu_code64"
echo "iu_code127_ua = $&iu_code127"
echo "step_max_pct = $&step_max"
echo "step_max_from_code = $&worst_step_code"
echo "step_min_pct = $&step_min"
echo "span = $&span"
echo "nonmonotonic_steps = $&nonmonotonic"
echo "idd_bias_dac_code0_ua = $&idd_code0"
echo "idd_bias_dac_code127_ua = $&idd_code127"
echo "vbn_code0_v = $&vbn_code0"
echo "vbn_code127_v = $&vbn_code127"
print iu_ua > iu_codes.txt
print step_pct > steps.txt

* OUTPUT COMPLIANCE OF THE BIAS
* Sinks are held from 0.25 V to vdd, the ladder source from 0 to vdd - 0.35 V, each against
* its own current at 0.6 V.
op
let supply_level = v(vdd)
let source_top = supply_level - 0.35
set supply_level = "$&supply_level"
set source_top = "$&source_top"
destroy
foreach output dac vcm cmp ladder_sink
  dc vprobe_{$output} 0 1.32 0.005
  let current = -i(vprobe_{$output})
  let nominal_{$output} = 9e99
  let deviation_{$output} = 9e99
  meas dc nominal_{$output} find current at=0.6
  let deviation = 100 * abs(current / nominal_{$output} - 1)
  meas dc deviation_{$output} max deviation from=0.25 to=$supply_level
  if nominal_{$output} > 1e98 | deviation_{$output} > 1e98
    echo "ERROR: compliance of $output not measured"
    set bench_failed
  end
  let nominal_ua = nominal_{$output} * 1e6
  let deviation_pct = deviation_{$output}
  echo "bias_{$output}_ua = $&nominal_ua"
  echo "bias_{$output}_deviation_pct = $&deviation_pct"
  destroy
end
dc vprobe_ladder_source 0 1.32 0.005
let current = i(vprobe_ladder_source)
let nominal_ladder_source = 9e99
let deviation_ladder_source = 9e99
meas dc nominal_ladder_source find current at=0.6
let deviation = 100 * abs(current / nominal_ladder_source - 1)
meas dc deviation_ladder_source max deviation from=0 to=$source_top
if nominal_ladder_source > 1e98 | deviation_ladder_source > 1e98
  echo "ERROR: compliance of ladder_source not measured"
  set bench_failed
end
let nominal_ua = nominal_ladder_source * 1e6
echo "bias_ladder_source_ua = $&nominal_ua"
echo "bias_ladder_source_deviation_pct = $&deviation_ladder_source"
destroy

* SETTLING OF VBN
* A step is about 1% of iu, so 1% of it is near the default tolerance. The transients run
* with tolerances of their own.
option reltol=1e-6 abstol=1e-15 vntol=1e-10 chgtol=1e-17
alterparam code_step = 1
foreach start 63 31 95 64
  alterparam code_from = $start
  reset
  tran 5n 12u
  let iu_wave = -i(vreplica)
  let before = 9e99
  let late = 9e99
  let after = 9e99
  let vbn_before = 9e99
  let vbn_after = 9e99
  meas tran before find iu_wave at=0.99u
  meas tran late find iu_wave at=11u
  meas tran after find iu_wave at=12u
  meas tran vbn_before find v(vbn) at=0.99u
  meas tran vbn_after find v(vbn) at=12u
  let limit = 0.01 * abs(after - before)
  let vbn_limit = 0.01 * abs(vbn_after - vbn_before)
  let error = abs(iu_wave - after)
  let vbn_error = abs(v(vbn) - vbn_after)
  let settled = 9e99
  let vbn_settled = 9e99
  meas tran settled when error=limit cross=last
  meas tran vbn_settled when vbn_error=vbn_limit cross=last
  if after > 1e98 | before > 1e98 | late > 1e98 | vbn_before > 1e98 | vbn_after > 1e98
    echo "ERROR: iu or vbn not read in the step from $start"
    set bench_failed
  end
  if settled > 1e98 | vbn_settled > 1e98
    echo "ERROR: no settling time for the step from $start"
    set bench_failed
  end
  if abs(late - after) > limit
    echo "ERROR: iu still moves at the end of the step from $start"
    set bench_failed
  end
  let settle_us = (settled - 1u) * 1e6
  let vbn_settle_us = (vbn_settled - 1u) * 1e6
  let step_size = 100 * (after / before - 1)
  echo "settle_from_{$start}_us = $&settle_us"
  echo "vbn_settle_from_{$start}_us = $&vbn_settle_us"
  echo "step_from_{$start}_pct = $&step_size"
  destroy
end

if $?bench_failed
  echo "bias_dac_check: FAILED"
  quit 1
end
echo "bias_dac_check: done"
.endc
.end
