.subckt nelif_top in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref
+ code0 code1 code2 code3 code4 code5 code6 osc vdd vss

* BIAS AND TUNING
xbias iref ibdac ibvcm ibcmp ladbot ladtop vdd vss nelif_bias
xdac vbn code0 code1 code2 code3 code4 code5 code6 ibdac vdd vss nelif_dac
xvcm vcm ibvcm vdd vss vcm nelif_vcm
xcas vcas vcm vbn vdd vss nelif_casbias

* WIRE LOADS
* vcm and vbn run across the macro
xwvcm vcm vss cparasitic c=150f
xwvcas vcas vss cparasitic c=100f
xwvbn vbn vss cparasitic c=150f

* OSCILLATOR
xosc osc vcm vcas vbn ladtop ladbot ibcmp vdd vss nelif_osc

* FILTER
xfilter in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm vcas vbn vdd vss nelif_biquad
.ends nelif_top
