.subckt nelif_osc osc vcm vcas vbn ladtop ladbot ibcmp vdd vss

* LADDER
* 2 uA from the bias block through one ladder whose middle is vcm, so that
* only resistor ratios set Vd/Vh. The ends are the thresholds (Vh = 66 mV),
* the inner taps the drive (Vd = 40 mV). The outer segments also absorb the
* nominal comparator and switch delay at 27 C.
xrhi ladtop drivehi vss rppd w=0.5u l=12.4u
xrdhi drivehi vcm vss rppd w=0.5u l=19.5u
xrdlo vcm drivelo vss rppd w=0.5u l=19.5u
xrlo drivelo ladbot vss rppd w=0.5u l=12.4u

* DRIVE SWITCHES
* While q is low the ramp rises toward +Vh, while high it falls to -Vh.
* Wide devices keep the gate charge of the OTA pair a few ns at 1.08 V and
* -40 C, where the NMOS half barely conducts at vcm.
xsdp1 drivep qb drivehi vss sg13_lv_nmos w=2u l=0.13u
xsdp1p drivep q drivehi vdd sg13_lv_pmos w=6u l=0.13u
xsdp2 drivep q drivelo vss sg13_lv_nmos w=2u l=0.13u
xsdp2p drivep qb drivelo vdd sg13_lv_pmos w=6u l=0.13u
xsdn1 driven q drivehi vss sg13_lv_nmos w=2u l=0.13u
xsdn1p driven qb drivehi vdd sg13_lv_pmos w=6u l=0.13u
xsdn2 driven qb drivelo vss sg13_lv_nmos w=2u l=0.13u
xsdn2p driven q drivelo vdd sg13_lv_pmos w=6u l=0.13u

* INTEGRATOR
* Twice the input OTA on half of a filter node's capacitance, built the same
* way (1.91 pF floating, 0.5 pF from each side to ground), so gm/C is twice
* the input integrator's and Vd/Vh sits near 0.6. Vd is 40 mV: an OTA offset
* Vos slows the ramp by 1/(1-(Vos/Vd)^2), and the 24 fingers keep 2 sigma of
* offset near 2 mV, 0.3% of the period.
xota intp intn drivep driven vbn vbposc vcas vdd vss nelif_ota n=24
xcapa intp intn cap_cmim w=25.2u l=25.2u
xcapb intn intp cap_cmim w=25.2u l=25.2u
xcapgp intp vss cap_cmim w=18.2u l=18.2u
xcapgn intn vss cap_cmim w=18.2u l=18.2u
xcmd intp intn vcm vbn vcas vdd vss nelif_cmd

* COMPARATOR
xcomp q qb intp intn ladtop ladbot ibcmp vdd vss nelif_comp
xbufn oscb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xbufp oscb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xoutn osc oscb vss vss sg13_lv_nmos w=1u l=0.13u
xoutp osc oscb vdd vdd sg13_lv_pmos w=2u l=0.13u

* WIRE LOADS
* The integrator carries half of a drawn filter node's load beyond its MIMs,
* so that the loop tracks the extracted core. The core's nodes average 285 fF
* a side, 54 fF of it between the sides (signoff extract, 20 Dec 2026), which
* is 169 fF differential; half of it is 85 fF.
xwintp intp vss cparasitic c=116f
xwintn intn vss cparasitic c=116f
xwint intp intn cparasitic c=27f
xwdp drivep vss cparasitic c=5f
xwdn driven vss cparasitic c=5f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f
.ends nelif_osc
