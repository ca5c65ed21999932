.subckt nelif_biquad in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm vcas vbn vdd vss
* Node 1 of each branch is n1i/n1q, node 2 is the output. Cross-coupling
* into I is negative and into Q positive, which puts the passband at +2 MHz.

* I BRANCH
xgm1i n1ip n1in in_ip in_in vbn vbp1i vcas vdd vss nelif_ota n=12
xgmqi n1ip n1in n1in n1ip vbn vbpqi vcas vdd vss nelif_ota n=5
xgm2i n1ip n1in out_in out_ip vbn vbp2i vcas vdd vss nelif_ota n=5
xgm3i out_ip out_in n1ip n1in vbn vbp3i vcas vdd vss nelif_ota n=5
xgx1i n1ip n1in n1qn n1qp vbn vbpx1i vcas vdd vss nelif_ota n=19
xgx2i out_ip out_in out_qn out_qp vbn vbpx2i vcas vdd vss nelif_ota n=19

* Q BRANCH
xgm1q n1qp n1qn in_qp in_qn vbn vbp1q vcas vdd vss nelif_ota n=12
xgmqq n1qp n1qn n1qn n1qp vbn vbpqq vcas vdd vss nelif_ota n=5
xgm2q n1qp n1qn out_qn out_qp vbn vbp2q vcas vdd vss nelif_ota n=5
xgm3q out_qp out_qn n1qp n1qn vbn vbp3q vcas vdd vss nelif_ota n=5
xgx1q n1qp n1qn n1ip n1in vbn vbpx1q vcas vdd vss nelif_ota n=19
xgx2q out_qp out_qn out_ip out_in vbn vbpx2q vcas vdd vss nelif_ota n=19

* COMMON MODE
xcmli n1ip n1in vcm vss nelif_cmload
xcmlq n1qp n1qn vcm vss nelif_cmload
xcmdi out_ip out_in vcm vbn vcas vdd vss nelif_cmd
xcmdq out_qp out_qn vcm vbn vcas vdd vss nelif_cmd

* INTEGRATING CAPACITORS
* Each node holds 4.32 pF of differential capacitance: 3.82 pF floating, as
* two 1.91 pF MIMs with swapped plates so that each side sees the same
* bottom-plate load, and 1 pF from each side to ground, half of which counts
* differentially. The grounded part gives the node-2 detector loop its
* dominant pole (below 45 degrees of margin without it) and is repeated at
* node 1, so that both nodes keep the same gm/C.
* The floating halves are drawn as two units each, interleaved ABBA: 25.215 um
* squares give 957.7 fF a unit with the kit's area and edge terms, 1915.4 fF
* a pair against 1915.3 fF for one 35.68 um square.
xc1ia n1ip n1in cap_cmim w=25.215u l=25.215u m=2
xc1ib n1in n1ip cap_cmim w=25.215u l=25.215u m=2
xc2ia out_ip out_in cap_cmim w=25.215u l=25.215u m=2
xc2ib out_in out_ip cap_cmim w=25.215u l=25.215u m=2
xc1qa n1qp n1qn cap_cmim w=25.215u l=25.215u m=2
xc1qb n1qn n1qp cap_cmim w=25.215u l=25.215u m=2
xc2qa out_qp out_qn cap_cmim w=25.215u l=25.215u m=2
xc2qb out_qn out_qp cap_cmim w=25.215u l=25.215u m=2
xg1ip n1ip vss cap_cmim w=25.8u l=25.8u
xg1in n1in vss cap_cmim w=25.8u l=25.8u
xg2ip out_ip vss cap_cmim w=25.8u l=25.8u
xg2in out_in vss cap_cmim w=25.8u l=25.8u
xg1qp n1qp vss cap_cmim w=25.8u l=25.8u
xg1qn n1qn vss cap_cmim w=25.8u l=25.8u
xg2qp out_qp vss cap_cmim w=25.8u l=25.8u
xg2qn out_qn vss cap_cmim w=25.8u l=25.8u
.ends nelif_biquad
