* ----------------------------------------------------------------------------
* stage.spice  differential three-level Class-D stage
* ----------------------------------------------------------------------------

.subckt stage up_a dn_a up_b dn_b out_a out_b vmid vbst vdd_pa vdd vss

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

* ---------------------------------------------------------------- pull-up drivers
xmgua_p   g_up_a    up_a      vdd       vdd     sg13_lv_pmos w=64u  l=0.13u ng=8    ; fast turn-off
xmgua_n   g_up_a    up_a      vss       vss     sg13_lv_nmos w=32u  l=0.13u ng=4    ; 30 ps turn-on into 340 fF
xmgub_p   g_up_b    up_b      vdd       vdd     sg13_lv_pmos w=64u  l=0.13u ng=8
xmgub_n   g_up_b    up_b      vss       vss     sg13_lv_nmos w=32u  l=0.13u ng=4

* ---------------------------------------------------------------- pull-down drivers
* Two inversions put a pull-down's turn-on one gate after its zero switch's
* turn-off, which both follow the same command.
xmdia_n   dn_a_n    dn_a      vss       vss     sg13_lv_nmos w=16u  l=0.13u ng=2    ; fanout 1.5, keeps the turn-off short
xmdia_p   dn_a_n    dn_a      vdd       vdd     sg13_lv_pmos w=32u  l=0.13u ng=4
xmgda_p   g_dn_a    dn_a_n    vdd       vdd     sg13_lv_pmos w=40u  l=0.13u ng=4    ; 30 ps turn-on into 200 fF
xmgda_n   g_dn_a    dn_a_n    vss       vss     sg13_lv_nmos w=24u  l=0.13u ng=3    ; fast turn-off
xmdib_n   dn_b_n    dn_b      vss       vss     sg13_lv_nmos w=16u  l=0.13u ng=2
xmdib_p   dn_b_n    dn_b      vdd       vdd     sg13_lv_pmos w=32u  l=0.13u ng=4
xmgdb_p   g_dn_b    dn_b_n    vdd       vdd     sg13_lv_pmos w=40u  l=0.13u ng=4
xmgdb_n   g_dn_b    dn_b_n    vss       vss     sg13_lv_nmos w=24u  l=0.13u ng=3

* ---------------------------------------------------------------- zero drivers on vbst
* The input swings only to vdd, which leaves the PMOS at most 0.24 V of
* gate drive below threshold. The cascode at vdd keeps the switch NMOS
* within the drain-source limit when out_a kicks the zero gate above vbst.
xmgza_p   g_za      dn_a      vbst      vbst    sg13_lv_pmos w=40u  l=0.13u ng=5    ; turn-on after the pull-down is off
xmgza_c   g_za      vdd       za_m      vss     sg13_lv_nmos w=48u  l=0.13u ng=6    ; cascode
xmgza_n   za_m      dn_a      vss       vss     sg13_lv_nmos w=48u  l=0.13u ng=6    ; turn-off within one gate delay
xmgzb_p   g_zb      dn_b      vbst      vbst    sg13_lv_pmos w=40u  l=0.13u ng=5
xmgzb_c   g_zb      vdd       zb_m      vss     sg13_lv_nmos w=48u  l=0.13u ng=6
xmgzb_n   zb_m      dn_b      vss       vss     sg13_lv_nmos w=48u  l=0.13u ng=6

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
