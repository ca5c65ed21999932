.subckt nelif_bias iref ib_dac ib_vcm ib_cmp isnk_lad isrc_lad vdd vss

* Every NMOS unit is a self-cascode pair for 0.25 uA: a lower finger w=1u l=4u and an upper
* finger w=12u l=3u of 16 times its W/L on the same gate. The upper finger holds the lower
* drain near 0.1 V, so each sink keeps its ratio down to 0.25 V with no cascode bias branch.
* The PMOS units of the ladder source work the same way at 0.5 uA, with the long finger at vdd.

* REFERENCE
* No MIM on the gate line: 10 pF of MIM, put here against the simulator's
* time-step stops, made them about three times as frequent.
xreference_lower reference_mid iref vss vss sg13_lv_nmos w=40u l=4u ng=40      ; 40 units take the 10 uA
xreference_upper iref iref reference_mid vss sg13_lv_nmos w=480u l=3u ng=40    ; l=3u: l=1u left 4% at 0.25 V

* DAC REFERENCE
xdac_lower dac_mid iref vss vss sg13_lv_nmos w=4u l=4u ng=4                    ; 4 units, 1 uA
xdac_upper ib_dac iref dac_mid vss sg13_lv_nmos w=48u l=3u ng=4

* VCM GENERATOR
xvcm_lower vcm_mid iref vss vss sg13_lv_nmos w=1u l=4u ng=1                    ; 1 unit, 0.25 uA
xvcm_upper ib_vcm iref vcm_mid vss sg13_lv_nmos w=12u l=3u ng=1

* COMPARATOR TAIL
xcomparator_lower comparator_mid iref vss vss sg13_lv_nmos w=16u l=4u ng=16     ; 16 units, 4 uA
xcomparator_upper ib_cmp iref comparator_mid vss sg13_lv_nmos w=192u l=3u ng=16

* LADDER SINK
xladder_sink_lower ladder_sink_mid iref vss vss sg13_lv_nmos w=8u l=4u ng=8     ; 8 units, 2 uA
xladder_sink_upper isnk_lad iref ladder_sink_mid vss sg13_lv_nmos w=96u l=3u ng=8

* LADDER SOURCE
xfeed_lower feed_mid iref vss vss sg13_lv_nmos w=4u l=4u ng=4                  ; 4 units, 1 uA into the PMOS diode
xfeed_upper pgate iref feed_mid vss sg13_lv_nmos w=48u l=3u ng=4
xdiode_upper diode_mid pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2                ; 2 PMOS units of 0.5 uA, w=1u l=4u each
xdiode_lower pgate pgate diode_mid vdd sg13_lv_pmos w=24u l=3u ng=2             ; cascode fingers w=12u l=3u
xsource_upper source_mid pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=4              ; 4 units, 2 uA
xsource_lower isrc_lad pgate source_mid vdd sg13_lv_pmos w=48u l=3u ng=4

* WIRE LOADS
xwire_iref iref vss cparasitic c=25f                                            ; gate line along all sinks
xwire_pgate pgate vss cparasitic c=5f
xwire_reference_mid reference_mid vss cparasitic c=3f
xwire_dac_mid dac_mid vss cparasitic c=2f
xwire_vcm_mid vcm_mid vss cparasitic c=2f
xwire_comparator_mid comparator_mid vss cparasitic c=2f
xwire_ladder_sink_mid ladder_sink_mid vss cparasitic c=2f
xwire_feed_mid feed_mid vss cparasitic c=2f
xwire_diode_mid diode_mid vss cparasitic c=2f
xwire_source_mid source_mid vss cparasitic c=2f

.ends nelif_bias
