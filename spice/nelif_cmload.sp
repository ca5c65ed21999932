.subckt nelif_cmload outp outn vcm vss

* 100 kOhm of rppd a side holds the node-1 common mode at vcm against the
* CMFF residues and adds 5 uS of differential damping
xload1 outp vcm vss rppd w=0.5u l=190u
xload2 outn vcm vss rppd w=0.5u l=190u
.ends nelif_cmload
