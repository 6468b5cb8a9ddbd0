* ----------------------------------------------------------------------------
* decoder.spice  three-level break-before-make decoder
* ----------------------------------------------------------------------------

.subckt decoder ph1 ph2 en up_a dn_a up_b dn_b zero vdd vss

xmenn       en_n           en             vss            vss     sg13_lv_nmos w=1u l=0.13u ng=1
xmenp       en_n           en             vdd            vdd     sg13_lv_pmos w=2u l=0.13u ng=1

* ----------------------------------------------------------- phase splitters
* The complement is one inverter behind the true output. The pass gate ahead of the
* complement inverter stands in for the missing inverter delay, and the weak
* cross-coupled pair pulls the two crossings together.
xmlate1n    ph1_late       vdd            ph1            vss     sg13_lv_nmos w=3u l=0.13u ng=1            ; sets the complement delay
xmlate1p    ph1_late       vss            ph1            vdd     sg13_lv_pmos w=6u l=0.13u ng=1
xminv1n     ph1_inv        ph1            vss            vss     sg13_lv_nmos w=3u l=0.13u ng=1
xminv1p     ph1_inv        ph1            vdd            vdd     sg13_lv_pmos w=6u l=0.13u ng=1
xmtrue1n    ph1_true       ph1_inv        vss            vss     sg13_lv_nmos w=6u l=0.13u ng=1            ; fanout 2 into the state detectors
xmtrue1p    ph1_true       ph1_inv        vdd            vdd     sg13_lv_pmos w=12u l=0.13u ng=2
xmcomp1n    ph1_comp       ph1_late       vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1            ; matched to the true output at tt
xmcomp1p    ph1_comp       ph1_late       vdd            vdd     sg13_lv_pmos w=8u l=0.13u ng=2
xmxt1n      ph1_true       ph1_comp       vss            vss     sg13_lv_nmos w=1u l=0.13u ng=1
xmxt1p      ph1_true       ph1_comp       vdd            vdd     sg13_lv_pmos w=2u l=0.13u ng=1
xmxc1n      ph1_comp       ph1_true       vss            vss     sg13_lv_nmos w=1u l=0.13u ng=1
xmxc1p      ph1_comp       ph1_true       vdd            vdd     sg13_lv_pmos w=2u l=0.13u ng=1

xmlate2n    ph2_late       vdd            ph2            vss     sg13_lv_nmos w=3u l=0.13u ng=1
xmlate2p    ph2_late       vss            ph2            vdd     sg13_lv_pmos w=6u l=0.13u ng=1
xminv2n     ph2_inv        ph2            vss            vss     sg13_lv_nmos w=3u l=0.13u ng=1
xminv2p     ph2_inv        ph2            vdd            vdd     sg13_lv_pmos w=6u l=0.13u ng=1
xmtrue2n    ph2_true       ph2_inv        vss            vss     sg13_lv_nmos w=6u l=0.13u ng=1
xmtrue2p    ph2_true       ph2_inv        vdd            vdd     sg13_lv_pmos w=12u l=0.13u ng=2
xmcomp2n    ph2_comp       ph2_late       vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1
xmcomp2p    ph2_comp       ph2_late       vdd            vdd     sg13_lv_pmos w=8u l=0.13u ng=2
xmxt2n      ph2_true       ph2_comp       vss            vss     sg13_lv_nmos w=1u l=0.13u ng=1
xmxt2p      ph2_true       ph2_comp       vdd            vdd     sg13_lv_pmos w=2u l=0.13u ng=1
xmxc2n      ph2_comp       ph2_true       vss            vss     sg13_lv_nmos w=1u l=0.13u ng=1
xmxc2p      ph2_comp       ph2_true       vdd            vdd     sg13_lv_pmos w=2u l=0.13u ng=1

* ----------------------------------------------------------- state detectors
* Each detector is low while its state lasts. The zero detectors also take en, and
* the others carry a static foot of the same size so that all four switch alike.
xms11pa     state_11_n     ph1_true       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms11pb     state_11_n     ph2_true       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms11na     state_11_n     ph1_true       state_11_n_1   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms11nb     state_11_n_1   ph2_true       state_11_n_2   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms11nf     state_11_n_2   vdd            vss            vss     sg13_lv_nmos w=18u l=0.13u ng=4
xms00pa     state_00_n     ph1_comp       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms00pb     state_00_n     ph2_comp       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms00na     state_00_n     ph1_comp       state_00_n_1   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms00nb     state_00_n_1   ph2_comp       state_00_n_2   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms00nf     state_00_n_2   vdd            vss            vss     sg13_lv_nmos w=18u l=0.13u ng=4
xms10pa     state_10_n     ph1_true       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms10pb     state_10_n     ph2_comp       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms10na     state_10_n     ph1_true       state_10_n_1   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms10nb     state_10_n_1   ph2_comp       state_10_n_2   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms10nf     state_10_n_2   en             vss            vss     sg13_lv_nmos w=18u l=0.13u ng=4
xms10pe     state_10_n     en             vdd            vdd     sg13_lv_pmos w=1u l=0.13u ng=1
xms01pa     state_01_n     ph1_comp       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms01pb     state_01_n     ph2_true       vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xms01na     state_01_n     ph1_comp       state_01_n_1   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms01nb     state_01_n_1   ph2_true       state_01_n_2   vss     sg13_lv_nmos w=6u l=0.13u ng=1
xms01nf     state_01_n_2   en             vss            vss     sg13_lv_nmos w=18u l=0.13u ng=4
xms01pe     state_01_n     en             vdd            vdd     sg13_lv_pmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------- outputs
* Rise and fall strengths set the output widths: 120 degrees for the four commands, and
* a zero window that opens early and closes with the next command, so that the stage
* interlock trims its start.
xmup_ape    up_a_1         en_n           vdd            vdd     sg13_lv_pmos w=24u l=0.13u ng=5
xmup_ap     up_a           state_11_n     up_a_1         vdd     sg13_lv_pmos w=7u l=0.13u ng=1
xmup_an     up_a           state_11_n     vss            vss     sg13_lv_nmos w=6u l=0.13u ng=1
xmup_ane    up_a           en_n           vss            vss     sg13_lv_nmos w=1u l=0.13u ng=1
xmup_bpe    up_b_1         en_n           vdd            vdd     sg13_lv_pmos w=24u l=0.13u ng=5
xmup_bp     up_b           state_00_n     up_b_1         vdd     sg13_lv_pmos w=7u l=0.13u ng=1
xmup_bn     up_b           state_00_n     vss            vss     sg13_lv_nmos w=6u l=0.13u ng=1
xmup_bne    up_b           en_n           vss            vss     sg13_lv_nmos w=1u l=0.13u ng=1
xmdn_bp     dn_b           state_11_n     vdd            vdd     sg13_lv_pmos w=5u l=0.13u ng=1
xmdn_bpe    dn_b           en             vdd            vdd     sg13_lv_pmos w=2u l=0.13u ng=1
xmdn_bn     dn_b           state_11_n     dn_b_1         vss     sg13_lv_nmos w=7u l=0.13u ng=1
xmdn_bne    dn_b_1         en             vss            vss     sg13_lv_nmos w=12u l=0.13u ng=2
xmdn_ap     dn_a           state_00_n     vdd            vdd     sg13_lv_pmos w=5u l=0.13u ng=1
xmdn_ape    dn_a           en             vdd            vdd     sg13_lv_pmos w=2u l=0.13u ng=1
xmdn_an     dn_a           state_00_n     dn_a_1         vss     sg13_lv_nmos w=7u l=0.13u ng=1
xmdn_ane    dn_a_1         en             vss            vss     sg13_lv_nmos w=12u l=0.13u ng=2
xmzeropa    zero           state_10_n     vdd            vdd     sg13_lv_pmos w=10u l=0.13u ng=2
xmzeropb    zero           state_01_n     vdd            vdd     sg13_lv_pmos w=10u l=0.13u ng=2
xmzerona    zero           state_10_n     zero_1         vss     sg13_lv_nmos w=7u l=0.13u ng=1
xmzeronb    zero_1         state_01_n     vss            vss     sg13_lv_nmos w=7u l=0.13u ng=1

.ends decoder
