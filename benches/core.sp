* nelif drawn core: image rejection of the extracted biquad at a fixed tail bias

* The bias cells are the bench's fixture, not part of the block under test
.include spice/nelif_bias.sp
.include spice/nelif_dac.sp
.include spice/nelif_vcm.sp
.include spice/nelif_casbias.sp

* SUPPLIES AND REFERENCE
vsupply vdd 0 dc {vdd}
vlogic vddd 0 dc {vddd}
iref vdd iref 10u
rref vdd iref 10meg

* BIAS AT CODE 60
* Near the typical lock. The code reaches the DAC through kit buffers, as
* from the tuning logic.
xbuf0 code0 0 vddd 0 sg13g2_buf_1
xbuf1 code1 0 vddd 0 sg13g2_buf_1
xbuf2 code2 vddd vddd 0 sg13g2_buf_1
xbuf3 code3 vddd vddd 0 sg13g2_buf_1
xbuf4 code4 vddd vddd 0 sg13g2_buf_1
xbuf5 code5 vddd vddd 0 sg13g2_buf_1
xbuf6 code6 0 vddd 0 sg13g2_buf_1
xbias iref ibdac ibvcm ibcmp ladbot ladtop vdd 0 nelif_bias
xdac vbn code0 code1 code2 code3 code4 code5 code6 ibdac vdd 0 nelif_dac
xvcm vcm ibvcm vdd 0 vcm nelif_vcm
xcas vcas vcm vbn vdd 0 nelif_casbias

* The oscillator's bias outputs end in diodes, so that their mirrors sit
* near the voltages that the oscillator gives them.
xcmpload ibcmp ibcmp vdd vdd sg13_lv_pmos w=4u l=1u ng=4   ; the comparator's own reference diode
xladbot ladbot ladbot vdd vdd sg13_lv_pmos w=2u l=3u ng=1  ; a diode at the ladder's level
xladtop ladtop ladtop 0 0 sg13_lv_nmos w=2u l=3u ng=1      ; a diode at the ladder's level

* FILTER
xfilter in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm vcas vbn vdd 0 nelif_biquad

* MIXERS
* A quadrature source behind 2 kOhm and 0.5 pF a pin, biased at vcm. The Q
* phases start at the wanted channel (Q 90 degrees behind I).
vsip sip vcm dc 0 ac 0.5 0
vsin sin vcm dc 0 ac 0.5 180
vsqp sqp vcm dc 0 ac 0.5 -90
vsqn sqn vcm dc 0 ac 0.5 90
rsip sip in_ip 2k noisy=0
rsin sin in_in 2k noisy=0
rsqp sqp in_qp 2k noisy=0
rsqn sqn in_qn 2k noisy=0
csip in_ip 0 0.5p
csin in_in 0 0.5p
csqp in_qp 0 0.5p
csqn in_qn 0 0.5p

* LIMITER
xlim_out_ip 0 out_ip 0 0 sg13_lv_nmos w=10u l=0.5u
xlim_out_in 0 out_in 0 0 sg13_lv_nmos w=10u l=0.5u
xlim_out_qp 0 out_qp 0 0 sg13_lv_nmos w=10u l=0.5u
xlim_out_qn 0 out_qn 0 0 sg13_lv_nmos w=10u l=0.5u
clim_out_ip out_ip 0 50f
clim_out_in out_in 0 50f
clim_out_qp out_qp 0 50f
clim_out_qn out_qn 0 50f

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn)
ac lin 1 2meg 2meg
let wanted_i = mag(v(out_ip) - v(out_in))
let wanted_q = mag(v(out_qp) - v(out_qn))

alter vsqp acphase = 90
alter vsqn acphase = 270
ac lin 1 2meg 2meg
let image_i = mag(v(out_ip) - v(out_in))
let image_q = mag(v(out_qp) - v(out_qn))

* A dead operating point gives gains near zero in both runs
setplot ac1
if wanted_i lt 1e-3
  echo "core: no gain at 2 MHz; the operating point was not found"
  quit 1
end
let rejection_i = db(wanted_i / ac2.image_i)
let rejection_q = db(wanted_q / ac2.image_q)
let image_rejection_db = rejection_i
if rejection_q lt rejection_i
  let image_rejection_db = rejection_q
end
let gain_db = db(wanted_i)
echo "gain_2mhz_db = $&gain_db"
echo "rejection_i_db = $&rejection_i"
echo "rejection_q_db = $&rejection_q"
echo "image_rejection_db = $&image_rejection_db"
.endc

.end
