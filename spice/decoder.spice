* ----------------------------------------------------------------------------
* decoder.spice  phase splitter with enable
* ----------------------------------------------------------------------------

.subckt decoder ph1 ph2 en t1 t2 c1 c2 vdd vss

* ---------------------------------------------------------------- phase splitters
* One NAND with en drives both paths, so en releases the true and complement
* phases from the same node. The true phase then passes one inverter at
* fanout 4 and the complement two at fanout 1, whose delays track over the
* corners. From the splitter to the stage every phase passes an even number
* of inversions, so a slow PMOS delays both of its edges alike. en low holds
* the true phases low and the complements high, which parks the stage in the
* minus state with its zero switches off.
xm1gn      ph1_x      ph1       g1_m       vss   sg13_lv_nmos w=12u l=0.13u ng=2   ; drives both paths
xm1ge      g1_m       en        vss        vss   sg13_lv_nmos w=24u l=0.13u ng=2   ; static
xm1gp      ph1_x      ph1       vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm1gs      ph1_x      en        vdd        vdd   sg13_lv_pmos w=1u  l=0.13u ng=1   ; static
xm1tn      t1         ph1_x     vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1   ; one slow stage matches two fast ones
xm1tp      t1         ph1_x     vdd        vdd   sg13_lv_pmos w=10u l=0.13u ng=1
xm1cn      ph1_y      ph1_x     vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1   ; fanout 1
xm1cp      ph1_y      ph1_x     vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm1dn      c1         ph1_y     vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm1dp      c1         ph1_y     vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2

xm2gn      ph2_x      ph2       g2_m       vss   sg13_lv_nmos w=12u l=0.13u ng=2   ; drives both paths
xm2ge      g2_m       en        vss        vss   sg13_lv_nmos w=24u l=0.13u ng=2   ; static
xm2gp      ph2_x      ph2       vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm2gs      ph2_x      en        vdd        vdd   sg13_lv_pmos w=1u  l=0.13u ng=1   ; static
xm2tn      t2         ph2_x     vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1   ; one slow stage matches two fast ones
xm2tp      t2         ph2_x     vdd        vdd   sg13_lv_pmos w=10u l=0.13u ng=1
xm2cn      ph2_y      ph2_x     vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1   ; fanout 1
xm2cp      ph2_y      ph2_x     vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2
xm2dn      c2         ph2_y     vss        vss   sg13_lv_nmos w=7u  l=0.13u ng=1
xm2dp      c2         ph2_y     vdd        vdd   sg13_lv_pmos w=17u l=0.13u ng=2

.ends decoder
