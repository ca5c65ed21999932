* two drawn devices and a resistor, extracted finger by finger
.subckt pair out inp src vbn vss
X0 out inp src vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1.5u pre_layout=0
X1 src inp out vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1.5u pre_layout=0
X2 out inp src vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u
+ w=1u l=1.5u pre_layout=0
X3 src vbn vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=3u pre_layout=0
X4 out inp src vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X5 src vss vss rppd l=0.12m w=0.5u
C0 out vss 1.5f
.ends
