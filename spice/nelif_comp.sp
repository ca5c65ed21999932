.subckt nelif_comp outp outn inp inn nbias vdd vss
* outp is high while inp is above inn

* PREAMPLIFIER
* Four resistor-loaded stages on tails copied from the constant-gm bias:
* the gain of a stage is a ratio of rppd values, its delay R times C.
* The first pair is wide because its input sits at vcm, which leaves its
* tail 0.1 V at ss_cold. Its cascodes keep the stage's swing off the
* reference input, whose kick on a 2 kOhm tap made the comparator chatter.
xin1a c1n inp tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4                       ; wide for the tail's headroom at ss_cold
xin1b c1p inn tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xcas1a s1n vdd c1n vss sg13_lv_nmos w=4u l=0.13u ng=2                        ; gate at vdd, 0.3 V across the pair at ss_cold
xcas1b s1p vdd c1p vss sg13_lv_nmos w=4u l=0.13u ng=2
xtail1 tail1 nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3                    ; 3 units of the tail diode's density
xload1a vdd s1n vss rppd w=0.5u l=52u                                        ; 27 kOhm, gain near 3
xload1b vdd s1p vss rppd w=0.5u l=52u

xin2a s2n s1p tail2 vss sg13_lv_nmos w=2u l=0.13u ng=2                       ; small, for 10 fF a node
xin2b s2p s1n tail2 vss sg13_lv_nmos w=2u l=0.13u ng=2
xtail2 tail2 nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xload2a vdd s2n vss rppd w=0.5u l=52u
xload2b vdd s2p vss rppd w=0.5u l=52u

xin3a s3n s2p tail3 vss sg13_lv_nmos w=2u l=0.13u ng=2
xin3b s3p s2n tail3 vss sg13_lv_nmos w=2u l=0.13u ng=2
xtail3 tail3 nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xload3a vdd s3n vss rppd w=0.5u l=52u
xload3b vdd s3p vss rppd w=0.5u l=52u

xin4a s4n s3p tail4 vss sg13_lv_nmos w=2u l=0.13u ng=2
xin4b s4p s3n tail4 vss sg13_lv_nmos w=2u l=0.13u ng=2
xtail4 tail4 nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xload4a vdd s4n vss rppd w=0.5u l=52u
xload4b vdd s4p vss rppd w=0.5u l=52u

* CURRENT COMPARATOR
* A symmetrical OTA: high rests at neither rail only while the two branch
* currents are equal, so it needs no level matched to the inverters.
xin5a branchp s4p tail5 vss sg13_lv_nmos w=2u l=0.13u ng=2                   ; as the preamplifier pairs
xin5b branchn s4n tail5 vss sg13_lv_nmos w=2u l=0.13u ng=2
xtail5 tail5 nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xdiodep branchp branchp vdd vdd sg13_lv_pmos w=1u l=0.13u                    ; minimum PMOS, fast mirror poles
xdioden branchn branchn vdd vdd sg13_lv_pmos w=1u l=0.13u
xsource high branchp vdd vdd sg13_lv_pmos w=1u l=0.13u
xturn turn branchn vdd vdd sg13_lv_pmos w=1u l=0.13u
xturn_diode turn turn vss vss sg13_lv_nmos w=0.5u l=0.13u                    ; half width, the PMOS mirror's current
xsink high turn vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUTS
* outn is the inverse of outp through one inverter. Two separate paths
* from the comparator left both high for 1 ns at ss_cold, and every drive
* switch then kicked the OTA inputs the same way, which moved the
* integrator's common mode by 9 mV.
xinv1n highb high vss vss sg13_lv_nmos w=0.5u l=0.13u                        ; small load on high
xinv1p highb high vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv2n outp highb vss vss sg13_lv_nmos w=2u l=0.13u                          ; drives the switch gates on q
xinv2p outp highb vdd vdd sg13_lv_pmos w=4u l=0.13u
xinv3n outn outp vss vss sg13_lv_nmos w=2u l=0.13u                           ; drives the switch gates on qb
xinv3p outn outp vdd vdd sg13_lv_pmos w=4u l=0.13u

* HOLD
* Each edge of outp puts 10 fC back onto high, which holds the decision
* for about 1 ns against the tail current while the switches kick the
* reference and the OTA inputs. It leaves no static hysteresis. Without it
* the comparator chattered at ss_cold and ff_hot.
xhold outp high cap_cmim w=2.6u l=2.6u                                       ; 10 fF

* WIRE LOADS
xwire_s1n s1n vss cparasitic c=3f
xwire_s1p s1p vss cparasitic c=3f
xwire_s2n s2n vss cparasitic c=3f
xwire_s2p s2p vss cparasitic c=3f
xwire_s3n s3n vss cparasitic c=3f
xwire_s3p s3p vss cparasitic c=3f
xwire_s4n s4n vss cparasitic c=3f
xwire_s4p s4p vss cparasitic c=3f
xwire_branchp branchp vss cparasitic c=1f
xwire_branchn branchn vss cparasitic c=1f
xwire_turn turn vss cparasitic c=1f
xwire_high high vss cparasitic c=2f
xwire_highb highb vss cparasitic c=1f
xwire_outp outp vss cparasitic c=3f
xwire_outn outn vss cparasitic c=3f
xwire_tail1 tail1 vss cparasitic c=2f
xwire_c1n c1n vss cparasitic c=1f
xwire_c1p c1p vss cparasitic c=1f
xwire_tail2 tail2 vss cparasitic c=2f
xwire_tail3 tail3 vss cparasitic c=2f
xwire_tail4 tail4 vss cparasitic c=2f
xwire_tail5 tail5 vss cparasitic c=2f
.ends nelif_comp
