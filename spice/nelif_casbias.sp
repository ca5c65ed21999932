.subckt nelif_casbias vcas vcm vbn vdd vss

* PAIR SOURCE REPLICA
* A follower at the pair's density sits where the OTA pairs' sources sit,
* one gate-source drop below vcm, at every corner and code.
xfollow vdd vcm replica vss sg13_lv_nmos w=2u l=1.5u ng=2
xtail replica vbn vss vss sg13_lv_nmos w=8u l=3u ng=4

* CASCODE GATE
* A long diode on the replica adds the cascode's gate drop plus the pair's
* drain-source margin, so vcas follows vcm, the code and the corner.
xdiode vcas vcas replica vss sg13_lv_nmos w=1u l=6u ng=1
xsink mirror vbn vss vss sg13_lv_nmos w=4u l=3u ng=2
xmirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=6u ng=2
xsource vcas mirror vdd vdd sg13_lv_pmos w=2u l=6u ng=2

xwcas vcas vss cparasitic c=50f
xwrep replica vss cparasitic c=3f
xwmir mirror vss cparasitic c=3f
.ends nelif_casbias
