.subckt nelif_cmd outp outn vcm vbn vcas vdd vss

* SENSE
* 1 MOhm of rhigh a side averages the outputs linearly and adds only 0.5 uS
* of differential load to the node
xsense1 outp cmsense vss rhigh w=0.5u l=340u
xsense2 outn cmsense vss rhigh w=0.5u l=340u

* DETECTOR PAIR
* 2 iu a side at the OTA pair's density
xdetect vdd cmsense tail vss sg13_lv_nmos w=2u l=1.5u ng=2
xref feedback vcm tail vss sg13_lv_nmos w=2u l=1.5u ng=2
xtail tail vbn vss vss sg13_lv_nmos w=8u l=3u ng=4

* TRIM AND BLEED
* The trims carry 2 iu each at balance against equal bleeds, so the OTAs'
* own loads stay at their replica current, and the detector acts on the
* trims alone instead of on the OTAs' large load gates. The bleeds are cascoded like the OTA pairs because
* an uncascoded NMOS here sinks 15% more at the output's 0.6 V than at
* the tails' 0.3 V, which pulled the node 40 mV low.
xdiode feedback feedback vdd vdd sg13_lv_pmos w=4u l=3u ng=2
xtrim1 outp feedback vdd vdd sg13_lv_pmos w=4u l=3u ng=2
xtrim2 outn feedback vdd vdd sg13_lv_pmos w=4u l=3u ng=2
xbleed1 bleed1 vbn vss vss sg13_lv_nmos w=4u l=3u ng=2
xbleed2 bleed2 vbn vss vss sg13_lv_nmos w=4u l=3u ng=2
xbleedcas1 outp vcas bleed1 vss sg13_lv_nmos w=2u l=0.5u ng=2
xbleedcas2 outn vcas bleed2 vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends nelif_cmd
