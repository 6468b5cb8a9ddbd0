* ----------------------------------------------------------------------------
* stage.spice  differential three-level Class-D stage
* ----------------------------------------------------------------------------

.subckt stage t1 t2 c1 c2 out_a out_b vmid vbst vdd_pa vdd vss

* ---------------------------------------------------------------- switches
xmup_a    out_a     g_up_a    vdd_pa    vdd_pa  sg13_lv_pmos w=160u l=0.13u ng=16   ; 13 ohm at tt
xmdn_a    out_a     g_dn_a    vss       vss     sg13_lv_nmos w=90u  l=0.13u ng=10   ; 7 ohm, up plus down 20 ohm
xmup_b    out_b     g_up_b    vdd_pa    vdd_pa  sg13_lv_pmos w=160u l=0.13u ng=16
xmdn_b    out_b     g_dn_b    vss       vss     sg13_lv_nmos w=90u  l=0.13u ng=10

* ---------------------------------------------------------------- zero pair
* za is off only in the minus state and zb only in the plus state, so the
* pair conducts in the two zero states while each gate toggles once a cycle.
xmza      out_a     g_za      zmid      vss     sg13_lv_nmos w=195u l=0.13u ng=15   ; pair 0.9 to 1.2 of up plus down at vmid + 0.78 V
xmzb      zmid      g_zb      out_b     vss     sg13_lv_nmos w=195u l=0.13u ng=15

* ---------------------------------------------------------------- keepers
xmka1     out_a     g_za      kmid_a    vss     sg13_lv_nmos w=6u   l=0.13u ng=2    ; common mode only
xmka2     kmid_a    g_zb      vmid      vss     sg13_lv_nmos w=6u   l=0.13u ng=2
xmkb1     out_b     g_zb      kmid_b    vss     sg13_lv_nmos w=6u   l=0.13u ng=2
xmkb2     kmid_b    g_za      vmid      vss     sg13_lv_nmos w=6u   l=0.13u ng=2

* ---------------------------------------------------------------- pull-up gates
* The wide phases (t1, t2 and their complements c1, c2) reach the stage, and
* the last gates decode them: up_a and dn_b conduct while t1 and t2 are both
* high, up_b and dn_a while both are low. Each gate is fast to turn its switch
* off and slower to turn it on, which sets the break-before-make.
xmgua_p1  g_up_a    t1        vdd       vdd     sg13_lv_pmos w=48u  l=0.13u ng=6    ; fast turn-off
xmgua_p2  g_up_a    t2        vdd       vdd     sg13_lv_pmos w=48u  l=0.13u ng=6
xmgua_n1  g_up_a    t1        gua_m     vss     sg13_lv_nmos w=64u  l=0.13u ng=8    ; stacked, 30 ps turn-on into 350 fF
xmgua_n2  gua_m     t2        vss       vss     sg13_lv_nmos w=64u  l=0.13u ng=8
xmgub_p1  g_up_b    c1        vdd       vdd     sg13_lv_pmos w=48u  l=0.13u ng=6
xmgub_p2  g_up_b    c2        vdd       vdd     sg13_lv_pmos w=48u  l=0.13u ng=6
xmgub_n1  g_up_b    c1        gub_m     vss     sg13_lv_nmos w=64u  l=0.13u ng=8
xmgub_n2  gub_m     c2        vss       vss     sg13_lv_nmos w=64u  l=0.13u ng=8

* ---------------------------------------------------------------- pull-down gates
xmgda_n1  g_dn_a    t1        vss       vss     sg13_lv_nmos w=20u  l=0.13u ng=2    ; fast turn-off
xmgda_n2  g_dn_a    t2        vss       vss     sg13_lv_nmos w=20u  l=0.13u ng=2
xmgda_p1  gda_m     t1        vdd       vdd     sg13_lv_pmos w=64u  l=0.13u ng=8    ; stacked, 30 ps turn-on into 200 fF
xmgda_p2  g_dn_a    t2        gda_m     vdd     sg13_lv_pmos w=64u  l=0.13u ng=8
xmgdb_n1  g_dn_b    c1        vss       vss     sg13_lv_nmos w=20u  l=0.13u ng=2
xmgdb_n2  g_dn_b    c2        vss       vss     sg13_lv_nmos w=20u  l=0.13u ng=2
xmgdb_p1  gdb_m     c1        vdd       vdd     sg13_lv_pmos w=64u  l=0.13u ng=8
xmgdb_p2  g_dn_b    c2        gdb_m     vdd     sg13_lv_pmos w=64u  l=0.13u ng=8

* ---------------------------------------------------------------- zero gates on vbst
* The inputs swing only to vdd, which leaves each PMOS at most 0.24 V of
* gate drive below threshold. The cascode at vdd keeps the stacked NMOS
* within the drain-source limit when a drain kicks the zero gate above vbst.
xmgzb_p1  g_zb      t1        vbst      vbst    sg13_lv_pmos w=32u  l=0.13u ng=4    ; turn-on after the pull-up is off
xmgzb_p2  g_zb      t2        vbst      vbst    sg13_lv_pmos w=32u  l=0.13u ng=4
xmgzb_c   g_zb      vdd       zb_m1     vss     sg13_lv_nmos w=96u  l=0.13u ng=12   ; cascode
xmgzb_n1  zb_m1     t1        zb_m2     vss     sg13_lv_nmos w=96u  l=0.13u ng=12   ; stacked, turn-off ahead of the pull-up
xmgzb_n2  zb_m2     t2        vss       vss     sg13_lv_nmos w=96u  l=0.13u ng=12
xmgza_p1  g_za      c1        vbst      vbst    sg13_lv_pmos w=32u  l=0.13u ng=4
xmgza_p2  g_za      c2        vbst      vbst    sg13_lv_pmos w=32u  l=0.13u ng=4
xmgza_c   g_za      vdd       za_m1     vss     sg13_lv_nmos w=96u  l=0.13u ng=12
xmgza_n1  za_m1     c1        za_m2     vss     sg13_lv_nmos w=96u  l=0.13u ng=12
xmgza_n2  za_m2     c2        vss       vss     sg13_lv_nmos w=96u  l=0.13u ng=12

* ---------------------------------------------------------------- wire estimates
cwout_a   out_a     vss       30f
cwout_b   out_b     vss       30f
cwup_a    g_up_a    vss       10f
cwup_b    g_up_b    vss       10f
cwdn_a    g_dn_a    vss       8f
cwdn_b    g_dn_b    vss       8f
cwza      g_za      vss       15f
cwzb      g_zb      vss       15f

.ends stage
