.subckt nelif_vcm vcm ib vdd vss sense

* The amplifier senses vcm at its own pin, sense, which the level above ties to vcm at the
* filter end of the net. A testbench opens the loop there to measure its gain.

* DIVIDER, 7/12 OF VDD
* Twelve equal units, seven below the tap, so the ratio rests on matching alone.
xdivider_top1 vdd top12 vss rhigh w=0.5u l=136u                              ; 400 kOhm units, 0.25 uA in all
xdivider_top2 top12 top23 vss rhigh w=0.5u l=136u
xdivider_top3 top23 top34 vss rhigh w=0.5u l=136u
xdivider_top4 top34 top45 vss rhigh w=0.5u l=136u
xdivider_top5 top45 tap vss rhigh w=0.5u l=136u
xdivider_bottom1 tap bottom12 vss rhigh w=0.5u l=136u
xdivider_bottom2 bottom12 bottom23 vss rhigh w=0.5u l=136u
xdivider_bottom3 bottom23 bottom34 vss rhigh w=0.5u l=136u
xdivider_bottom4 bottom34 bottom45 vss rhigh w=0.5u l=136u
xdivider_bottom5 bottom45 bottom56 vss rhigh w=0.5u l=136u
xdivider_bottom6 bottom56 bottom67 vss rhigh w=0.5u l=136u
xdivider_bottom7 bottom67 vss vss rhigh w=0.5u l=136u

* BIAS
xbias_diode ib ib vdd vdd sg13_lv_pmos w=1u l=4u ng=1                          ; 0.25 uA from nelif_bias
xbias_mirror nbias ib vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xbias_ndiode_lower ndiode_mid nbias vss vss sg13_lv_nmos w=1u l=4u ng=1        ; self-cascode NMOS unit, 0.25 uA
xbias_ndiode_upper nbias nbias ndiode_mid vss sg13_lv_nmos w=12u l=3u ng=1

* INPUT STAGE
xtail_lower tail_mid nbias vss vss sg13_lv_nmos w=2u l=4u ng=2                 ; 2 units, 0.5 uA
xtail_upper tail nbias tail_mid vss sg13_lv_nmos w=24u l=3u ng=2
xinput_plus first tap tail vss sg13_lv_nmos w=8u l=2u ng=2                     ; weak inversion, 16 um2 for offset
xinput_minus mirror sense tail vss sg13_lv_nmos w=8u l=2u ng=2
xload_diode mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1                  ; weak inversion, small mirror pole
xload_mirror first mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* OUTPUT STAGE
xoutput_source vcm first vdd vdd sg13_lv_pmos w=56u l=1u ng=14                 ; 14 load units, 3.6 uA at zero load
xoutput_sink_lower sink_mid nbias vss vss sg13_lv_nmos w=14u l=4u ng=14       ; 14 units, 1.6 uA left at 2 uA in
xoutput_sink_upper vcm nbias sink_mid vss sg13_lv_nmos w=168u l=3u ng=14

* COMPENSATION
xcompensation_resistor vcm compensation vss rppd w=0.5u l=200u                 ; 100 kOhm, left-half-plane zero near 2.5 MHz
xcompensation first compensation cap_cmim w=20u l=20u                          ; 0.6 pF

* WIRE LOADS
xwire_tap tap vss cparasitic c=5f
xwire_top12 top12 vss cparasitic c=2f
xwire_top23 top23 vss cparasitic c=2f
xwire_top34 top34 vss cparasitic c=2f
xwire_top45 top45 vss cparasitic c=2f
xwire_bottom12 bottom12 vss cparasitic c=2f
xwire_bottom23 bottom23 vss cparasitic c=2f
xwire_bottom34 bottom34 vss cparasitic c=2f
xwire_bottom45 bottom45 vss cparasitic c=2f
xwire_bottom56 bottom56 vss cparasitic c=2f
xwire_bottom67 bottom67 vss cparasitic c=2f
xwire_first first vss cparasitic c=5f
xwire_mirror mirror vss cparasitic c=3f
xwire_tail tail vss cparasitic c=3f
xwire_tail_mid tail_mid vss cparasitic c=2f
xwire_ndiode_mid ndiode_mid vss cparasitic c=2f
xwire_sink_mid sink_mid vss cparasitic c=3f
xwire_nbias nbias vss cparasitic c=5f
xwire_ib ib vss cparasitic c=5f
xwire_compensation compensation vss cparasitic c=2f
xwire_vcm vcm vss cparasitic c=10f

.ends nelif_vcm
