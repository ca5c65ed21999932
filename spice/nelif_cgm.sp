.subckt nelif_cgm nbias kick vdd vss

* CORE
* A beta multiplier (K = 4) with its unit near weak inversion, so that its
* gm is set by the rppd resistor alone and its current follows T/R.
xunit core core vss vss sg13_lv_nmos w=10u l=0.5u ng=2                       ; near weak inversion at a few uA
xwide pdiode core source vss sg13_lv_nmos w=40u l=0.5u ng=8                  ; K = 4
xresistor source vss vss rppd w=1u l=46u                                     ; 12 kOhm
xdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=2                     ; long PMOS mirror, strong inversion
xmirror core pdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* TAIL BIAS
* Half the core current into a diode of half a tail unit. The tails sit in
* moderate inversion: the first stage's tail has 0.1 V at ss_cold.
xcopy nbias pdiode vdd vdd sg13_lv_pmos w=2u l=1u ng=1                       ; half the core current
xtail_diode nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1                ; half a tail unit

* START-UP
* kick is a 0.25 uA sink from the bias block. With the core off, nothing
* holds kick up, so the injector feeds the unit diode until the core's own
* copy pulls kick to vdd.
xsense kick pdiode vdd vdd sg13_lv_pmos w=1u l=1u ng=1                       ; 1.5 uA against the 0.25 uA sink
xinject core kick vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1                      ; weak, off once kick is up

* WIRE LOADS
xwire_core core vss cparasitic c=5f
xwire_nbias nbias vss cparasitic c=10f
xwire_pdiode pdiode vss cparasitic c=5f
xwire_source source vss cparasitic c=3f
xwire_kick kick vss cparasitic c=2f
.ends nelif_cgm
