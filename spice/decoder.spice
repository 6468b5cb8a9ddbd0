* ----------------------------------------------------------------------------
* decoder.spice  phase splitter with enable
* ----------------------------------------------------------------------------

.subckt decoder ph1 ph2 en t1 t2 c1 c2 vdd vss

* ---------------------------------------------------------------- enable buffer
* en arrives with a slow edge through its source resistance. Two inverters
* sharpen it, so the four NAND gates below release the true and complement
* phases together instead of at their own thresholds.
xmbn1      en_n       en        vss        vss   sg13_lv_nmos w=2u  l=0.13u ng=1   ; fanout 4
xmbp1      en_n       en        vdd        vdd   sg13_lv_pmos w=5u  l=0.13u ng=1
xmbn2      en_f       en_n      vss        vss   sg13_lv_nmos w=8u  l=0.13u ng=1   ; drives the eight enable devices, 160 fF
xmbp2      en_f       en_n      vdd        vdd   sg13_lv_pmos w=20u l=0.13u ng=2

* ---------------------------------------------------------------- phase splitters
* The true phase passes two gates at fanout 2 and the complement three at
* fanout 1, so both paths are made of plain gates and their delays track over
* the corners. No cross-coupled pair joins them, because its small contending
* devices added branch skew under mismatch. Between the splitter outputs and
* the stage each phase passes only the two chain inverters, so a slow PMOS
* delays both of its edges alike. The first gate of each path is a NAND with
* en, and en low holds the true phases low and the complements high, which
* parks the stage in the minus state with its zero switches off.
xm1an      ph1_inv    ph1       a1_m       vss   sg13_lv_nmos w=4u  l=0.13u ng=1   ; fanout 2, two stages match three at fanout 1
xm1ae      a1_m       en_f      vss        vss   sg13_lv_nmos w=8u  l=0.13u ng=1   ; static
xm1ap      ph1_inv    ph1       vdd        vdd   sg13_lv_pmos w=7u  l=0.13u ng=1   ; balances the high time of t1 and c1 at tt
xm1as      ph1_inv    en_f      vdd        vdd   sg13_lv_pmos w=1u  l=0.13u ng=1   ; static
xm1bn      t1         ph1_inv   vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm1bp      t1         ph1_inv   vdd        vdd   sg13_lv_pmos w=10u l=0.13u ng=1
xm1cn      ph1_c1     ph1       c1_m       vss   sg13_lv_nmos w=14u l=0.13u ng=2   ; fanout 1, stacked on en
xm1ce      c1_m       en_f      vss        vss   sg13_lv_nmos w=28u l=0.13u ng=3   ; static
xm1cp      ph1_c1     ph1       vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm1cs      ph1_c1     en_f      vdd        vdd   sg13_lv_pmos w=1u  l=0.13u ng=1   ; static
xm1dn      ph1_c2     ph1_c1    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm1dp      ph1_c2     ph1_c1    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm1en      c1         ph1_c2    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm1ep      c1         ph1_c2    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2

xm2an      ph2_inv    ph2       a2_m       vss   sg13_lv_nmos w=4u  l=0.13u ng=1   ; fanout 2, two stages match three at fanout 1
xm2ae      a2_m       en_f      vss        vss   sg13_lv_nmos w=8u  l=0.13u ng=1   ; static
xm2ap      ph2_inv    ph2       vdd        vdd   sg13_lv_pmos w=7u  l=0.13u ng=1
xm2as      ph2_inv    en_f      vdd        vdd   sg13_lv_pmos w=1u  l=0.13u ng=1   ; static
xm2bn      t2         ph2_inv   vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm2bp      t2         ph2_inv   vdd        vdd   sg13_lv_pmos w=10u l=0.13u ng=1
xm2cn      ph2_c1     ph2       c2_m       vss   sg13_lv_nmos w=14u l=0.13u ng=2   ; fanout 1, stacked on en
xm2ce      c2_m       en_f      vss        vss   sg13_lv_nmos w=28u l=0.13u ng=3   ; static
xm2cp      ph2_c1     ph2       vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm2cs      ph2_c1     en_f      vdd        vdd   sg13_lv_pmos w=1u  l=0.13u ng=1   ; static
xm2dn      ph2_c2     ph2_c1    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm2dp      ph2_c2     ph2_c1    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm2en      c2         ph2_c2    vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm2ep      c2         ph2_c2    vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2

.ends decoder
