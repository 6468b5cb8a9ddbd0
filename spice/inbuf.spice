* ----------------------------------------------------------------------------
* inbuf.spice  phase input buffer
* ----------------------------------------------------------------------------

.subckt inbuf in out vdd vss
xm1n        in_inv         in             vss            vss     sg13_lv_nmos w=2u l=0.13u ng=1            ; at least 2 um, also the input load of every phase pin
xm1p        in_inv         in             vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xm2n        out            in_inv         vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1            ; drives both splitter inputs of the decoder
xm2p        out            in_inv         vdd            vdd     sg13_lv_pmos w=8u l=0.13u ng=2
.ends inbuf
