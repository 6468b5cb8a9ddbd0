* ----------------------------------------------------------------------------
* decoder.spice  phase splitter with enable
* ----------------------------------------------------------------------------

.subckt decoder ph1 ph2 en t1 t2 c1 c2 vdd vss

* ---------------------------------------------------------------- phase splitters
* The true output passes two inverters at fanout 2 and the complement three at
* fanout 1, so both paths are inverters alone and their delays track over the
* corners.
xm1an      ph1_inv    ph1       vss        vss   sg13_lv_nmos w=2u  l=0.13u ng=1   ; fanout 2, two stages match three at fanout 1
xm1ap      ph1_inv    ph1       vdd        vdd   sg13_lv_pmos w=5u  l=0.13u ng=1
xm1bn      ph1_t      ph1_inv   vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm1bp      ph1_t      ph1_inv   vdd        vdd   sg13_lv_pmos w=10u l=0.13u ng=1
xm1cn      ph1_c1     ph1       vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1   ; fanout 1
xm1cp      ph1_c1     ph1       vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm1dn      ph1_c2     ph1_c1    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm1dp      ph1_c2     ph1_c1    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm1en      ph1_c      ph1_c2    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm1ep      ph1_c      ph1_c2    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm1xa      ph1_t      ph1_c     vss        vss   sg13_lv_nmos w=2u  l=0.13u ng=1   ; weak, pulls the crossings together
xm1xb      ph1_t      ph1_c     vdd        vdd   sg13_lv_pmos w=5u  l=0.13u ng=1
xm1xc      ph1_c      ph1_t     vss        vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xm1xd      ph1_c      ph1_t     vdd        vdd   sg13_lv_pmos w=5u  l=0.13u ng=1

xm2an      ph2_inv    ph2       vss        vss   sg13_lv_nmos w=2u  l=0.13u ng=1   ; fanout 2, two stages match three at fanout 1
xm2ap      ph2_inv    ph2       vdd        vdd   sg13_lv_pmos w=5u  l=0.13u ng=1
xm2bn      ph2_t      ph2_inv   vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm2bp      ph2_t      ph2_inv   vdd        vdd   sg13_lv_pmos w=10u l=0.13u ng=1
xm2cn      ph2_c1     ph2       vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1   ; fanout 1
xm2cp      ph2_c1     ph2       vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm2dn      ph2_c2     ph2_c1    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm2dp      ph2_c2     ph2_c1    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm2en      ph2_c      ph2_c2    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm2ep      ph2_c      ph2_c2    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm2xa      ph2_t      ph2_c     vss        vss   sg13_lv_nmos w=2u  l=0.13u ng=1   ; weak, pulls the crossings together
xm2xb      ph2_t      ph2_c     vdd        vdd   sg13_lv_pmos w=5u  l=0.13u ng=1
xm2xc      ph2_c      ph2_t     vss        vss   sg13_lv_nmos w=2u  l=0.13u ng=1
xm2xd      ph2_c      ph2_t     vdd        vdd   sg13_lv_pmos w=5u  l=0.13u ng=1

* ---------------------------------------------------------------- enable gates
* All four outputs are NAND gates of the same size, so the true and complement
* outputs keep the alignment of the splitter. en low holds all four high,
* which turns both pull-ups on and parks both drains at vdd_pa.
xmt1p      t1         ph1_c     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1   ; fanout 3 into the chain
xmt1e      t1         en        vdd        vdd   sg13_lv_pmos w=2u  l=0.13u ng=1   ; static
xmt1n      t1         ph1_c     t1_m       vss   sg13_lv_nmos w=8u  l=0.13u ng=1
xmt1s      t1_m       en        vss        vss   sg13_lv_nmos w=16u l=0.13u ng=2   ; static, wide so it adds little
xmc1p      c1         ph1_t     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1
xmc1e      c1         en        vdd        vdd   sg13_lv_pmos w=2u  l=0.13u ng=1
xmc1n      c1         ph1_t     c1_m       vss   sg13_lv_nmos w=8u  l=0.13u ng=1
xmc1s      c1_m       en        vss        vss   sg13_lv_nmos w=16u l=0.13u ng=2

xmt2p      t2         ph2_c     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1
xmt2e      t2         en        vdd        vdd   sg13_lv_pmos w=2u  l=0.13u ng=1
xmt2n      t2         ph2_c     t2_m       vss   sg13_lv_nmos w=8u  l=0.13u ng=1
xmt2s      t2_m       en        vss        vss   sg13_lv_nmos w=16u l=0.13u ng=2
xmc2p      c2         ph2_t     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1
xmc2e      c2         en        vdd        vdd   sg13_lv_pmos w=2u  l=0.13u ng=1
xmc2n      c2         ph2_t     c2_m       vss   sg13_lv_nmos w=8u  l=0.13u ng=1
xmc2s      c2_m       en        vss        vss   sg13_lv_nmos w=16u l=0.13u ng=2

.ends decoder
