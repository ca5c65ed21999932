.subckt nelif_dac vbn d0 d1 d2 d3 d4 d5 d6 ib vdd vss

* The array sources (70 + n) units into a diode on vbn below mid-scale and (82 + n) above it,
* and d6 d5 select 83, 57, 46 or 33 diode fingers. Each diode finger is four tail fingers
* (w=2u l=3u) in series, a quarter of the tail's W/L with the tail's own geometry, so its ratio
* to the tail holds over corners. The tails follow the diode current to the power 0.955, since
* their drains sit at a fixed voltage.
* Each quarter's unit and boundary step are set at ff_cold, where every step in Hz is largest.
* The upper half gets the finer unit, since its centre runs highest there.

* REFERENCE
xreference_upper reference_mid ib vdd vdd sg13_lv_pmos w=10.5u l=8u ng=21     ; 21 units set the level of the whole law, 22 on the schematic core
xreference_lower ib ib reference_mid vdd sg13_lv_pmos w=42u l=2u ng=21

* BASE, 70 UNITS
* Every cell is a self-cascode: a unit upper finger w=0.5u l=8u (moderate inversion, for
* matching) and a lower finger of 16 times its W/L that holds the upper drain. No cascode bias
* is needed, and ib stays 0.3 V above the sink compliance of nelif_bias at ss_cold.
xbase_upper base_mid ib vdd vdd sg13_lv_pmos w=35u l=8u ng=70
xbase_lower vbn ib base_mid vdd sg13_lv_pmos w=140u l=2u ng=70

* UPPER-HALF BASE, 12 UNITS
* Steered by d6 like the bits, so the base is 82 units from code 64 up.
xextra_upper extra_mid ib vdd vdd sg13_lv_pmos w=6u l=8u ng=12
xextra_lower extra_out ib extra_mid vdd sg13_lv_pmos w=24u l=2u ng=12
xextra_switch extra_out d6 vbn vss sg13_lv_nmos w=0.2u l=0.3u ng=1
xextra_dump extra_out d6_bar dump vss sg13_lv_nmos w=0.2u l=0.3u ng=1

* BINARY BITS
* Each bit is steered between vbn and a dump diode and never switched off. A cell that stops
* swings its drain to vdd and kicks the shared gate line ib, which costs microseconds of
* settling. The steering switches have little gate area, because gate tunnelling from d at
* 1.32 V flows into vbn and put a 5% ripple on the steps at ff_hot.
xbit0_upper bit0_mid ib vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1
xbit0_lower bit0_out ib bit0_mid vdd sg13_lv_pmos w=2u l=2u ng=1
xbit0_switch bit0_out d0 vbn vss sg13_lv_nmos w=0.2u l=0.3u ng=1              ; 17 mV drop at 16 units, ss_cold
xbit0_dump bit0_out d0_bar dump vss sg13_lv_nmos w=0.2u l=0.3u ng=1

xbit1_upper bit1_mid ib vdd vdd sg13_lv_pmos w=1u l=8u ng=2
xbit1_lower bit1_out ib bit1_mid vdd sg13_lv_pmos w=4u l=2u ng=2
xbit1_switch bit1_out d1 vbn vss sg13_lv_nmos w=0.2u l=0.3u ng=1
xbit1_dump bit1_out d1_bar dump vss sg13_lv_nmos w=0.2u l=0.3u ng=1

xbit2_upper bit2_mid ib vdd vdd sg13_lv_pmos w=2u l=8u ng=4
xbit2_lower bit2_out ib bit2_mid vdd sg13_lv_pmos w=8u l=2u ng=4
xbit2_switch bit2_out d2 vbn vss sg13_lv_nmos w=0.2u l=0.3u ng=1
xbit2_dump bit2_out d2_bar dump vss sg13_lv_nmos w=0.2u l=0.3u ng=1

xbit3_upper bit3_mid ib vdd vdd sg13_lv_pmos w=4u l=8u ng=8
xbit3_lower bit3_out ib bit3_mid vdd sg13_lv_pmos w=16u l=2u ng=8
xbit3_switch bit3_out d3 vbn vss sg13_lv_nmos w=0.2u l=0.3u ng=1
xbit3_dump bit3_out d3_bar dump vss sg13_lv_nmos w=0.2u l=0.3u ng=1

xbit4_upper bit4_mid ib vdd vdd sg13_lv_pmos w=8u l=8u ng=16
xbit4_lower bit4_out ib bit4_mid vdd sg13_lv_pmos w=32u l=2u ng=16
xbit4_switch bit4_out d4 vbn vss sg13_lv_nmos w=0.2u l=0.3u ng=1
xbit4_dump bit4_out d4_bar dump vss sg13_lv_nmos w=0.2u l=0.3u ng=1

* DUMP
* Two units always flow into the dump. With every bit on it would otherwise fall to ground,
* and the off dump switches would leak at zero gate-source voltage at ff_hot.
xdump dump dump vss vss sg13_lv_nmos w=2u l=3u ng=1                           ; one tail finger, near vbn
xstanding_upper standing_mid ib vdd vdd sg13_lv_pmos w=1u l=8u ng=2
xstanding_lower dump ib standing_mid vdd sg13_lv_pmos w=4u l=2u ng=2

* INVERTED BITS
xinvert0_n d0_bar d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvert0_p d0_bar d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvert1_n d1_bar d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvert1_p d1_bar d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvert2_n d2_bar d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvert2_p d2_bar d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvert3_n d3_bar d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvert3_p d3_bar d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvert4_n d4_bar d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvert4_p d4_bar d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvert6_n d6_bar d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvert6_p d6_bar d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* GROUP ENABLES
xenable1_pa enable1 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                 ; NAND, group 1 on below s=3
xenable1_pb enable1 d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenable1_na enable1 d5 enable1_series vss sg13_lv_nmos w=1u l=0.13u ng=1
xenable1_nb enable1_series d6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xenable3_pa enable3_series d5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; NOR, group 3 on at s=0 only
xenable3_pb enable3 d6 enable3_series vdd sg13_lv_pmos w=2u l=0.13u ng=1
xenable3_na enable3 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenable3_nb enable3 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DIODE FINGERS
* The switches sit in the stack drains, so their drop never enters the gate voltage on vbn.
* Each is a series pair whose link a PMOS pulls to vdd while the group is off. A single off
* switch has its source pulled to ground by the stack below it and leaks about 6 nA at ff_hot,
* a tenth of a percent of the diode current. The pair keeps the vbn side at -0.15 V or less.
xgroup0_upper vbn vdd group0_link vss sg13_lv_nmos w=4u l=1u ng=1              ; always on
xgroup0_lower group0_link vdd group0_top vss sg13_lv_nmos w=4u l=1u ng=1
xgroup0_a group0_top vbn group0_ab vss sg13_lv_nmos w=66u l=3u ng=33           ; 33 fingers, every code
xgroup0_b group0_ab vbn group0_bc vss sg13_lv_nmos w=66u l=3u ng=33
xgroup0_c group0_bc vbn group0_cd vss sg13_lv_nmos w=66u l=3u ng=33
xgroup0_d group0_cd vbn vss vss sg13_lv_nmos w=66u l=3u ng=33

xgroup1_upper vbn enable1 group1_link vss sg13_lv_nmos w=2u l=1u ng=1          ; on below s=3
xgroup1_lower group1_link enable1 group1_top vss sg13_lv_nmos w=2u l=1u ng=1
xgroup1_clamp group1_link enable1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1        ; narrow and long, leaks little when on
xgroup1_a group1_top vbn group1_ab vss sg13_lv_nmos w=26u l=3u ng=13           ; 46 fingers with group 0
xgroup1_b group1_ab vbn group1_bc vss sg13_lv_nmos w=26u l=3u ng=13
xgroup1_c group1_bc vbn group1_cd vss sg13_lv_nmos w=26u l=3u ng=13
xgroup1_d group1_cd vbn vss vss sg13_lv_nmos w=26u l=3u ng=13

xgroup2_upper vbn d6_bar group2_link vss sg13_lv_nmos w=2u l=1u ng=1           ; on below s=2
xgroup2_lower group2_link d6_bar group2_top vss sg13_lv_nmos w=2u l=1u ng=1
xgroup2_clamp group2_link d6_bar vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xgroup2_a group2_top vbn group2_ab vss sg13_lv_nmos w=22u l=3u ng=11           ; 57 fingers
xgroup2_b group2_ab vbn group2_bc vss sg13_lv_nmos w=22u l=3u ng=11
xgroup2_c group2_bc vbn group2_cd vss sg13_lv_nmos w=22u l=3u ng=11
xgroup2_d group2_cd vbn vss vss sg13_lv_nmos w=22u l=3u ng=11

xgroup3_upper vbn enable3 group3_link vss sg13_lv_nmos w=2u l=1u ng=1
xgroup3_lower group3_link enable3 group3_top vss sg13_lv_nmos w=2u l=1u ng=1
xgroup3_clamp group3_link enable3 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xgroup3_a group3_top vbn group3_ab vss sg13_lv_nmos w=52u l=3u ng=26           ; 83 fingers
xgroup3_b group3_ab vbn group3_bc vss sg13_lv_nmos w=52u l=3u ng=26
xgroup3_c group3_bc vbn group3_cd vss sg13_lv_nmos w=52u l=3u ng=26
xgroup3_d group3_cd vbn vss vss sg13_lv_nmos w=52u l=3u ng=26

* WIRE LOADS
xwire_vbn vbn vss cparasitic c=30f                                             ; array, diode and switch runs
xwire_ib ib vss cparasitic c=20f                                               ; gate line along the array
xwire_reference_mid reference_mid vss cparasitic c=3f
xwire_base_mid base_mid vss cparasitic c=5f
xwire_extra_mid extra_mid vss cparasitic c=2f
xwire_bit0_mid bit0_mid vss cparasitic c=2f
xwire_bit1_mid bit1_mid vss cparasitic c=2f
xwire_bit2_mid bit2_mid vss cparasitic c=2f
xwire_bit3_mid bit3_mid vss cparasitic c=2f
xwire_bit4_mid bit4_mid vss cparasitic c=3f
xwire_standing_mid standing_mid vss cparasitic c=2f
xwire_dump dump vss cparasitic c=10f                                           ; dump line along the array
xwire_extra_out extra_out vss cparasitic c=3f
xwire_bit0_out bit0_out vss cparasitic c=3f
xwire_bit1_out bit1_out vss cparasitic c=3f
xwire_bit2_out bit2_out vss cparasitic c=3f
xwire_bit3_out bit3_out vss cparasitic c=3f
xwire_bit4_out bit4_out vss cparasitic c=3f
xwire_d0_bar d0_bar vss cparasitic c=3f
xwire_d1_bar d1_bar vss cparasitic c=3f
xwire_d2_bar d2_bar vss cparasitic c=3f
xwire_d3_bar d3_bar vss cparasitic c=3f
xwire_d4_bar d4_bar vss cparasitic c=3f
xwire_d6_bar d6_bar vss cparasitic c=4f
xwire_group0_top group0_top vss cparasitic c=4f
xwire_group1_top group1_top vss cparasitic c=3f
xwire_group2_top group2_top vss cparasitic c=3f
xwire_group3_top group3_top vss cparasitic c=3f
xwire_enable1 enable1 vss cparasitic c=4f
xwire_enable3 enable3 vss cparasitic c=4f
xwire_enable1_series enable1_series vss cparasitic c=1f
xwire_enable3_series enable3_series vss cparasitic c=1f
xwire_group0_link group0_link vss cparasitic c=1f
xwire_group1_link group1_link vss cparasitic c=1f
xwire_group2_link group2_link vss cparasitic c=1f
xwire_group3_link group3_link vss cparasitic c=1f
xwire_group0_ab group0_ab vss cparasitic c=3f
xwire_group0_bc group0_bc vss cparasitic c=3f
xwire_group0_cd group0_cd vss cparasitic c=3f
xwire_group1_ab group1_ab vss cparasitic c=2f
xwire_group1_bc group1_bc vss cparasitic c=2f
xwire_group1_cd group1_cd vss cparasitic c=2f
xwire_group2_ab group2_ab vss cparasitic c=2f
xwire_group2_bc group2_bc vss cparasitic c=2f
xwire_group2_cd group2_cd vss cparasitic c=2f
xwire_group3_ab group3_ab vss cparasitic c=2f
xwire_group3_bc group3_bc vss cparasitic c=2f
xwire_group3_cd group3_cd vss cparasitic c=2f

.ends nelif_dac
