.subckt nelif_osc osc vcm vcas vbn ladtop ladbot ibcmp vdd vss

* LADDER
* One ladder centred on vcm sets both the drive (inner taps, Vd) and the
* thresholds (ends, Vh/2 against vcm on the integrator's positive side),
* so only resistor ratios set Vd/Vh. The drive taps are 1.5 kOhm, so that
* the OTA input settles in a fraction of a ns. Every segment is one unit
* (190 Ohm), because rppd heads of unequal segments moved the ratio by
* 1.8% between ss and ff, and each unit is 10 um2 for matching.
xupper1 ladtop upper1 vss rppd w=4u l=2.6u                                   ; 190 Ohm unit, 10 um2 for matching
xupper2 upper1 upper2 vss rppd w=4u l=2.6u
xupper3 upper2 drivehi vss rppd w=4u l=2.6u
xdrivehigh1 drivehi drivehigh1 vss rppd w=4u l=2.6u
xdrivehigh2 drivehigh1 drivehigh2 vss rppd w=4u l=2.6u
xdrivehigh3 drivehigh2 drivehigh3 vss rppd w=4u l=2.6u
xdrivehigh4 drivehigh3 drivehigh4 vss rppd w=4u l=2.6u
xdrivehigh5 drivehigh4 drivehigh5 vss rppd w=4u l=2.6u
xdrivehigh6 drivehigh5 drivehigh6 vss rppd w=4u l=2.6u
xdrivehigh7 drivehigh6 drivehigh7 vss rppd w=4u l=2.6u
xdrivehigh8 drivehigh7 vcm vss rppd w=4u l=2.6u
xdrivelow1 vcm drivelow1 vss rppd w=4u l=2.6u
xdrivelow2 drivelow1 drivelow2 vss rppd w=4u l=2.6u
xdrivelow3 drivelow2 drivelow3 vss rppd w=4u l=2.6u
xdrivelow4 drivelow3 drivelow4 vss rppd w=4u l=2.6u
xdrivelow5 drivelow4 drivelow5 vss rppd w=4u l=2.6u
xdrivelow6 drivelow5 drivelow6 vss rppd w=4u l=2.6u
xdrivelow7 drivelow6 drivelow7 vss rppd w=4u l=2.6u
xdrivelow8 drivelow7 drivelo vss rppd w=4u l=2.6u
xlower1 drivelo lower1 vss rppd w=4u l=2.6u
xlower2 lower1 lower2 vss rppd w=4u l=2.6u
xlower3 lower2 ladbot vss rppd w=4u l=2.6u

* The threshold taps take the switches' charge on 0.5 pF each instead of
* passing it to the bias mirrors, whose gate line iref stopped the trim
* search on 'timestep too small' without them.
xcaptop ladtop vss cap_cmim w=18.2u l=18.2u                                  ; 0.5 pF
xcapbot ladbot vss cap_cmim w=18.2u l=18.2u

* DRIVE SWITCHES
* While q is low the ramp rises toward the upper threshold, while high it
* falls to the lower one. Every gate of q faces one of qb of equal area on
* each drive node, so that their kicks cancel instead of moving vcm.
xsdp1 drivep qb drivehi vss sg13_lv_nmos w=6u l=0.13u                        ; both halves barely conduct at vcm at ss_cold
xsdp1p drivep q drivehi vdd sg13_lv_pmos w=6u l=0.13u
xsdp2 drivep q drivelo vss sg13_lv_nmos w=6u l=0.13u
xsdp2p drivep qb drivelo vdd sg13_lv_pmos w=6u l=0.13u
xsdn1 driven q drivehi vss sg13_lv_nmos w=6u l=0.13u
xsdn1p driven qb drivehi vdd sg13_lv_pmos w=6u l=0.13u
xsdn2 driven qb drivelo vss sg13_lv_nmos w=6u l=0.13u
xsdn2p driven q drivelo vdd sg13_lv_pmos w=6u l=0.13u

* THRESHOLD SWITCHES
* The comparator's reference gate takes the upper threshold while q is low
* and the lower one while q is high. One input pair serves both trip
* points, so its offset moves them alike and leaves the period alone. The
* gate areas are equal, so that the kicks of q and qb cancel on ref.
xsrh ref qb ladtop vss sg13_lv_nmos w=4u l=0.13u                             ; 4 um: ref moves within 1 ns at ss_cold
xsrhp ref q ladtop vdd sg13_lv_pmos w=4u l=0.13u
xsrl ref q ladbot vss sg13_lv_nmos w=4u l=0.13u
xsrlp ref qb ladbot vdd sg13_lv_pmos w=4u l=0.13u

* 0.2 pF holds ref within a few mV while q and qb cross. Without it the
* switches' kick, 25 mV for 0.1 ns, came ahead of the new threshold and
* the comparator chattered at ss_cold and ff_hot.
xcapref ref vss cap_cmim w=11.5u l=11.5u                                     ; 0.2 pF

* INTEGRATOR
* A copy of the filter's cross OTA on half of a filter node's capacitance,
* built the same way: 1.91 pF floating as two swapped-plate MIMs and
* 0.5 pF from each side to ground.
xota intp intn drivep driven vbn vbposc vcas vdd vss nelif_ota n=19
xcapa intp intn cap_cmim w=25.2u l=25.2u
xcapb intn intp cap_cmim w=25.2u l=25.2u
xcapgp intp vss cap_cmim w=18.2u l=18.2u
xcapgn intn vss cap_cmim w=18.2u l=18.2u
xcmd intp intn vcm vbn vcas vdd vss nelif_cmd

* COMPARATOR
xcgm nbias ibcmp vdd vss nelif_cgm
xcomp q qb intp ref nbias vdd vss nelif_comp
xbufn oscb q vss vss sg13_lv_nmos w=0.5u l=0.13u                             ; minimum buffer, off the q line
xbufp oscb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xoutn osc oscb vss vss sg13_lv_nmos w=1u l=0.13u
xoutp osc oscb vdd vdd sg13_lv_pmos w=2u l=0.13u

* WIRE LOADS
* The integrator carries half of a drawn filter node's load beyond its MIMs,
* so that the loop tracks the extracted core. The core's nodes average 285 fF
* a side, 54 fF of it between the sides (signoff extract, 20 Dec 2026), which
* is 169 fF differential; half of it is 85 fF.
xwire_int_p intp vss cparasitic c=116f
xwire_int_n intn vss cparasitic c=116f
xwire_int intp intn cparasitic c=27f
xwire_drivep drivep vss cparasitic c=5f
xwire_driven driven vss cparasitic c=5f
xwire_ref ref vss cparasitic c=3f
xwire_q q vss cparasitic c=10f
xwire_qb qb vss cparasitic c=10f
.ends nelif_osc
