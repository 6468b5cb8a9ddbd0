* ----------------------------------------------------------------------------
* inbuf.spice  phase input buffer
* ----------------------------------------------------------------------------

.subckt inbuf in out vdd vss
xm1n   in_n   in     vss    vss    sg13_lv_nmos w=4u  l=0.13u ng=1            ; twice the 2 um floor, for branch skew; also the load on every phase pin
xm1p   in_n   in     vdd    vdd    sg13_lv_pmos w=12u l=0.13u ng=2            ; 3x NMOS for equal edges, so the duty stays near 50%
xm2n   out    in_n   vss    vss    sg13_lv_nmos w=12u l=0.13u ng=2            ; fanout 3 into the decoder phase input
xm2p   out    in_n   vdd    vdd    sg13_lv_pmos w=36u l=0.13u ng=4
.ends inbuf
