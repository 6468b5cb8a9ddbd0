* ----------------------------------------------------------------------------
* decoder.spice  three-level state decoder
* ----------------------------------------------------------------------------

.subckt decoder ph1 ph2 en up_a dn_a up_b dn_b vdd vss

xmenn      en_n       en        vss        vss   sg13_lv_nmos w=1u  l=0.13u ng=1
xmenp      en_n       en        vdd        vdd   sg13_lv_pmos w=2u  l=0.13u ng=1

* ---------------------------------------------------------------- phase splitters
* The pass gate stands in for the missing inverter of the complement path, and
* the cross-coupled pair pulls the true and complement crossings together.
xm1in      ph1_inv    ph1       vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1
xm1ip      ph1_inv    ph1       vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm1tn      ph1_t      ph1_inv   vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1   ; drives two detector inputs
xm1tp      ph1_t      ph1_inv   vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm1gn      ph1_late   vdd       ph1        vss   sg13_lv_nmos w=4u  l=0.13u ng=1   ; about one inverter delay
xm1gp      ph1_late   vss       ph1        vdd   sg13_lv_pmos w=12u l=0.13u ng=1
xm1cn      ph1_c      ph1_late  vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1
xm1cp      ph1_c      ph1_late  vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm1xa      ph1_t      ph1_c     vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1   ; a third of the drivers
xm1xb      ph1_t      ph1_c     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1
xm1xc      ph1_c      ph1_t     vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm1xd      ph1_c      ph1_t     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1

xm2in      ph2_inv    ph2       vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1
xm2ip      ph2_inv    ph2       vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm2tn      ph2_t      ph2_inv   vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1
xm2tp      ph2_t      ph2_inv   vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm2gn      ph2_late   vdd       ph2        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm2gp      ph2_late   vss       ph2        vdd   sg13_lv_pmos w=12u l=0.13u ng=1
xm2cn      ph2_c      ph2_late  vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1
xm2cp      ph2_c      ph2_late  vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xm2xa      ph2_t      ph2_c     vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm2xb      ph2_t      ph2_c     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1
xm2xc      ph2_c      ph2_t     vss        vss   sg13_lv_nmos w=4u  l=0.13u ng=1
xm2xd      ph2_c      ph2_t     vdd        vdd   sg13_lv_pmos w=12u l=0.13u ng=1

* ---------------------------------------------------------------- state detectors
* Low while both phases are high (plus) or both low (minus).
xmpna      plus_n     ph1_t     plus_m     vss   sg13_lv_nmos w=12u l=0.13u ng=1   ; stacked, twice the inverter NMOS
xmpnb      plus_m     ph2_t     vss        vss   sg13_lv_nmos w=12u l=0.13u ng=1
xmppa      plus_n     ph1_t     vdd        vdd   sg13_lv_pmos w=14u l=0.13u ng=2
xmppb      plus_n     ph2_t     vdd        vdd   sg13_lv_pmos w=14u l=0.13u ng=2
xmmna      minus_n    ph1_c     minus_m    vss   sg13_lv_nmos w=12u l=0.13u ng=1
xmmnb      minus_m    ph2_c     vss        vss   sg13_lv_nmos w=12u l=0.13u ng=1
xmmpa      minus_n    ph1_c     vdd        vdd   sg13_lv_pmos w=14u l=0.13u ng=2
xmmpb      minus_n    ph2_c     vdd        vdd   sg13_lv_pmos w=14u l=0.13u ng=2

* ---------------------------------------------------------------- outputs
* en low parks both drains low: up commands low, down commands high.
xmuape     up_a_m     en_n      vdd        vdd   sg13_lv_pmos w=54u l=0.13u ng=5   ; static, wide so it adds little to the rise
xmuaps     up_a       plus_n    up_a_m     vdd   sg13_lv_pmos w=36u l=0.13u ng=4   ; drives one chain input
xmuans     up_a       plus_n    vss        vss   sg13_lv_nmos w=10u l=0.13u ng=1
xmuane     up_a       en_n      vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1
xmdbps     dn_b       plus_n    vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xmdbpe     dn_b       en        vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xmdbns     dn_b       plus_n    dn_b_m     vss   sg13_lv_nmos w=16u l=0.13u ng=2
xmdbne     dn_b_m     en        vss        vss   sg13_lv_nmos w=24u l=0.13u ng=2   ; static

xmubpe     up_b_m     en_n      vdd        vdd   sg13_lv_pmos w=54u l=0.13u ng=5
xmubps     up_b       minus_n   up_b_m     vdd   sg13_lv_pmos w=36u l=0.13u ng=4
xmubns     up_b       minus_n   vss        vss   sg13_lv_nmos w=10u l=0.13u ng=1
xmubne     up_b       en_n      vss        vss   sg13_lv_nmos w=6u  l=0.13u ng=1
xmdaps     dn_a       minus_n   vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xmdape     dn_a       en        vdd        vdd   sg13_lv_pmos w=18u l=0.13u ng=2
xmdans     dn_a       minus_n   dn_a_m     vss   sg13_lv_nmos w=16u l=0.13u ng=2
xmdane     dn_a_m     en        vss        vss   sg13_lv_nmos w=24u l=0.13u ng=2

.ends decoder
