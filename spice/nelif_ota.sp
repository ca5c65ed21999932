.subckt nelif_ota outp outn inp inn vbn vbp vcas vdd vss n=4
* n unit fingers, each about 2.9 uS at the typical lock (iu = 0.34 uA)

* INPUT PAIR
* L = 1.5 um keeps the pair in moderate inversion at iu, gm/Id near 17
xin1 drain1 inp src1 vss sg13_lv_nmos w={n*1u} l=1.5u ng={n}
xin2 drain2 inn src2 vss sg13_lv_nmos w={n*1u} l=1.5u ng={n}

* CASCODES
* The pair's own output resistance is under 1 MOhm here at any length,
* so the cascodes carry the node resistance. vcas puts 0.13 V across the
* pair at 1.08 V and -40 C.
xcas1 outn vcas drain1 vss sg13_lv_nmos w={n*1u} l=0.5u ng={n}
xcas2 outp vcas drain2 vss sg13_lv_nmos w={n*1u} l=0.5u ng={n}

* DEGENERATION
* 120 um of rppd per finger: gm*R near 0.2, the most that still leaves the
* DAC span enough for the corner spread of gm/C
xdeg src1 src2 vss rppd w=0.5u l=120u m={n}

* SPLIT TAILS
* long and wide enough to stay saturated at 0.2 V with iu = 0.9 uA
xtail1 src1 vbn vss vss sg13_lv_nmos w={n*2u} l=3u ng={n}
xtail2 src2 vbn vss vss sg13_lv_nmos w={n*2u} l=3u ng={n}

* LOADS
* strong inversion halves their noise against the pair's; vdsat 0.23 V
* still fits the 0.39 V left at 1.08 V with the swing. L = 3 um, not 6:
* the load gates are the replica diode's whole load, and at 6 um their lag
* let the output common modes of I and Q cycle rail to rail at 1.08 V, -40 C
xload1 outn vbp vdd vdd sg13_lv_pmos w={n*0.5u} l=3u ng={n}
xload2 outp vbp vdd vdd sg13_lv_pmos w={n*0.5u} l=3u ng={n}

* CMFF REPLICA
* Four fingers a side at the pair's density: its current follows the tail
* code and the input common mode, and the diode hands it to the loads.
* Four times the old one-finger replica halves its share of the
* oscillator's period sigma (1.6% with one finger) for 6 iu more an OTA.
* Series stacks of the unit at the same current ran 7% short of the main
* tails at the typical bias and 9% at vbn = 0.2 V, which moved the outputs'
* common mode by 120 mV, so the replica is scaled in parallel.
xrep1 drainrep inp srcrep vss sg13_lv_nmos w=4u l=1.5u ng=4
xrep2 drainrep inn srcrep vss sg13_lv_nmos w=4u l=1.5u ng=4
xrepcas vbp vcas drainrep vss sg13_lv_nmos w=8u l=0.5u ng=8
xreptail srcrep vbn vss vss sg13_lv_nmos w=16u l=3u ng=8
xrepload vbp vbp vdd vdd sg13_lv_pmos w=4u l=3u ng=8      ; gate area on vbp, 12 um2, is 0.2 of a 19-finger OTA's loads
.ends nelif_ota
