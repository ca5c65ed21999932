* nelif vcm generator check

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vddd=1.2
.include spice/nelif_bias.sp
.include spice/nelif_vcm.sp

.param cload=5p iload=0

* CLOSED LOOP
* The supply and the reference ramp from zero in 1 us for the start-up run, and hold their
* DC values in every other analysis.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ireference vdd iref dc 10u pwl(0 0 1u 10u)
rreference vdd iref 10meg
xbias iref ib_dac ib_vcm ib_cmp isnk_lad isrc_lad vdd 0 nelif_bias
vload_dac ib_dac 0 0.7
vload_cmp ib_cmp 0 0.35
vload_ladder_sink isnk_lad 0 0.65
vload_ladder_source isrc_lad 0 0.75
vsupply_vcm vdd_vcm 0 dc {vdd} pwl(0 0 1u {vdd})
xvcm vcm ib_vcm vdd_vcm 0 vcm nelif_vcm
* The load is the kit's wire-load element, so it follows the capacitor corner (0.9 to 1.1 times).
xload vcm 0 cparasitic c={cload}
iload vcm 0 dc {iload} ac 1

* LOOP GAIN
* The loop is opened at the sense pin: 1 GH carries the DC feedback, and 1 F injects the
* test signal, so the loop gain is -v(vcm_open)/v(sense_open).
vsupply_open vdd_open 0 {vdd}
iopen_reference vdd_open iref_open 10u
ropen_reference vdd_open iref_open 10meg
xbias_open iref_open open_dac ib_vcm_open open_cmp open_ladder_sink open_ladder_source vdd_open 0 nelif_bias
vopen_dac open_dac 0 0.7
vopen_cmp open_cmp 0 0.35
vopen_ladder_sink open_ladder_sink 0 0.65
vopen_ladder_source open_ladder_source 0 0.75
xvcm_open vcm_open ib_vcm_open vdd_open 0 sense_open nelif_vcm
lbreak vcm_open sense_open 1g
cinject sense_open inject 1
vinject inject 0 dc 0 ac 1
xload_open vcm_open 0 cparasitic c={cload}
iload_open vcm_open 0 {iload}

.option method=gear reltol=1e-4 seed=1

.control
set noaskquit
setplot const
* Worst figures: phase margin, output impedance, DC error
let worst = vector(3) * 0
let worst[0] = 1000

* OPERATING POINT AND CURRENT
op
let idd_vcm = -i(vsupply_vcm) * 1e6
let error_mv = (v(vcm) - 0.583 * v(vdd)) * 1000
let cjd_least = vecmin(@n.xvcm.xoutput_source.nsg13_lv_pmos[cjd], @n.xvcm.xinput_plus.nsg13_lv_nmos[cjd]) * 1e15
if cjd_least <= 0
  echo "ERROR: a drain junction carries no capacitance"
  set bench_failed
end
echo "vcm_v = $&v(vcm)"
echo "idd_vcm_ua = $&idd_vcm"
echo "drain_junction_least_ff = $&cjd_least"
destroy

* LOAD CURRENT AND CAPACITANCE
foreach current 0 2u -2u
  alterparam iload = $current
  foreach capacitance 1p 5p
    alterparam cload = $capacitance
    reset
    op
    let error_mv = (v(vcm) - 0.583 * v(vdd)) * 1000
    if abs(error_mv) > worst[2]
      let worst[2] = abs(error_mv)
    end
    echo "error_mv_{$current}_{$capacitance} = $&error_mv"
    destroy
    ac dec 40 10 1g
    let loop_gain = -v(vcm_open) / v(sense_open)
    let loop_db = db(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    let impedance = mag(v(vcm))
    let unity = 9e99
    let phase_unity = 9e99
    let gain_low = 9e99
    let impedance_top = 9e99
    meas ac unity when loop_db=0
    meas ac phase_unity find loop_phase at=unity
    meas ac gain_low find loop_db at=10
    meas ac impedance_top max impedance from=10 to=100k
    if unity > 1e98 | phase_unity > 1e98 | gain_low > 1e98 | impedance_top > 1e98
      echo "ERROR: loop gain or impedance not measured at $current, $capacitance"
      set bench_failed
    end
    let margin = 180 + phase_unity
    let unity_mhz = unity / 1e6
    if margin < worst[0]
      let worst[0] = margin
    end
    if impedance_top > worst[1]
      let worst[1] = impedance_top
    end
    echo "phase_margin_deg_{$current}_{$capacitance} = $&margin"
    echo "unity_mhz_{$current}_{$capacitance} = $&unity_mhz"
    echo "loop_gain_db_{$current}_{$capacitance} = $&gain_low"
    echo "impedance_ohm_{$current}_{$capacitance} = $&impedance_top"
    destroy
  end
end
let phase_margin_least = worst[0]
let impedance_most = worst[1]
let error_most = worst[2]
echo "phase_margin_deg = $&phase_margin_least"
echo "impedance_ohm = $&impedance_most"
echo "error_mv = $&error_most"

* START-UP ON A 1 US SUPPLY RAMP
alterparam iload = 0
alterparam cload = 5p
reset
tran 5n 12u
let final = 9e99
let late = 9e99
meas tran final find v(vcm) at=12u
meas tran late find v(vcm) at=10u
let band = 0.01 * final
let deviation = abs(v(vcm) - final)
let settled = 9e99
meas tran settled when deviation=band cross=last
if final > 1e98 | late > 1e98 | settled > 1e98
  echo "ERROR: start-up not measured"
  set bench_failed
end
if abs(late - final) > band
  echo "ERROR: vcm still moves at the end of the start-up run"
  set bench_failed
end
let settle_us = settled * 1e6
echo "startup_settle_us = $&settle_us"
destroy

if $?bench_failed
  echo "vcm_check: FAILED"
  quit 1
end
echo "vcm_check: done"
.endc
.end
