.subckt nelif_comp outp outn inp inn thhi thlo ib vdd vss
* outp rises when inp - inn exceeds thhi - thlo and falls when it drops
* below thlo - thhi

* BIAS
xpref ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=4
xpcopy nbias ib vdd vdd sg13_lv_pmos w=4u l=1u ng=4
xnref nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=2

* FIRST STAGE
* The integrator pair is summed with one of two threshold pairs. The output
* steers their tails, so the threshold flips with no switch on the ladder
* and the flip itself speeds the transition.
xint1 s1n inp taila vss sg13_lv_nmos w=4u l=0.3u ng=2
xint2 s1p inn taila vss sg13_lv_nmos w=4u l=0.3u ng=2
xtaila taila nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xup1 s1p thhi tailup vss sg13_lv_nmos w=4u l=0.3u ng=2
xup2 s1n thlo tailup vss sg13_lv_nmos w=4u l=0.3u ng=2
xdown1 s1p thlo taildown vss sg13_lv_nmos w=4u l=0.3u ng=2
xdown2 s1n thhi taildown vss sg13_lv_nmos w=4u l=0.3u ng=2
xswup tailup outn tailb vss sg13_lv_nmos w=2u l=0.3u
xswdown taildown outp tailb vss sg13_lv_nmos w=2u l=0.3u
xtailb tailb nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xd1n s1n s1n vdd vdd sg13_lv_pmos w=2u l=0.3u ng=2
xd1p s1p s1p vdd vdd sg13_lv_pmos w=2u l=0.3u ng=2
xc1n s1n s1p vdd vdd sg13_lv_pmos w=1u l=0.3u ng=2
xc1p s1p s1n vdd vdd sg13_lv_pmos w=1u l=0.3u ng=2

* SECOND STAGE
xa2n s2n s1p tail2 vss sg13_lv_nmos w=4u l=0.3u ng=2
xa2p s2p s1n tail2 vss sg13_lv_nmos w=4u l=0.3u ng=2
xtail2 tail2 nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xd2n s2n s2n vdd vdd sg13_lv_pmos w=2u l=0.3u ng=2
xd2p s2p s2p vdd vdd sg13_lv_pmos w=2u l=0.3u ng=2
xc2n s2n s2p vdd vdd sg13_lv_pmos w=1u l=0.3u ng=2
xc2p s2p s2n vdd vdd sg13_lv_pmos w=1u l=0.3u ng=2

* THIRD STAGE
xa3m mirror s2p tail3 vss sg13_lv_nmos w=2u l=0.3u ng=2
xa3s single s2n tail3 vss sg13_lv_nmos w=2u l=0.3u ng=2
xtail3 tail3 nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xmir1 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.3u ng=2
xmir2 single mirror vdd vdd sg13_lv_pmos w=2u l=0.3u ng=2

* OUTPUT INVERTERS
xinv1n outn single vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p outn single vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv2n outp outn vss vss sg13_lv_nmos w=1u l=0.13u
xinv2p outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u

xw1n s1n vss cparasitic c=10f
xw1p s1p vss cparasitic c=10f
xw2n s2n vss cparasitic c=10f
xw2p s2p vss cparasitic c=10f
xwsingle single vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
xwoutp outp vss cparasitic c=8f
xwtaila taila vss cparasitic c=5f
xwtailup tailup vss cparasitic c=5f
xwtaildown taildown vss cparasitic c=5f
xwtailb tailb vss cparasitic c=5f
xwtail2 tail2 vss cparasitic c=5f
xwtail3 tail3 vss cparasitic c=5f
xwnbias nbias vss cparasitic c=5f
.ends nelif_comp
