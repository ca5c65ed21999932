# vcm buffer currents from plain mirrors

The vcm buffer takes 0.25 uA from nelif_bias into a PMOS diode, mirrors it into an NMOS diode and sets its tail (0.5 uA) and its output sink (3.5 uA) from that diode.

## Failure

With plain NMOS mirrors (w=1u l=4u units) the operating point at tt showed 0.56 uA in the tail and 4.23 uA in the output sink. The diode sat at 0.27 V and the output sink drain at vcm, 0.7 V. The lv NMOS at l=4u has an Early voltage near 2 V in weak inversion, so the 0.43 V difference added 21%. The block drew 5.5 uA against its 5 uA budget.

## Fix

The NMOS diode, the tail and the output sink are now self-cascode units like those of nelif_bias (lower finger w=1u l=4u, upper w=12u l=3u). The sink now carries 3.6 uA and the block draws 4.9 uA at tt.
