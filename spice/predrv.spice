* ----------------------------------------------------------------------------
* predrv.spice  tapered inverter chain
* ----------------------------------------------------------------------------

.subckt predrv in out vdd vss
xm1n        in_inv         in             vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1            ; fanout 2, fast enough for the zero pulse
xm1p        in_inv         in             vdd            vdd     sg13_lv_pmos w=8u l=0.13u ng=2
xm2n        out            in_inv         vss            vss     sg13_lv_nmos w=8u l=0.13u ng=2            ; drives one stage input of about 30 um
xm2p        out            in_inv         vdd            vdd     sg13_lv_pmos w=16u l=0.13u ng=3
.ends predrv
