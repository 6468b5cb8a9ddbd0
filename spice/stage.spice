* ----------------------------------------------------------------------------
* stage.spice  differential three-level Class-D stage
* ----------------------------------------------------------------------------

.subckt stage up_a dn_a up_b dn_b out_a out_b vmid vbst vdd_pa vdd vss

* ---------------------------------------------------------------- switches
xmup_a    out_a     g_up_a    vdd_pa    vdd_pa  sg13_lv_pmos w=160u l=0.13u ng=16   ; 13 ohm at tt
xmdn_a    out_a     g_dn_a    vss       vss     sg13_lv_nmos w=90u  l=0.13u ng=10   ; 7 ohm, up plus down 20 ohm
xmup_b    out_b     g_up_b    vdd_pa    vdd_pa  sg13_lv_pmos w=160u l=0.13u ng=16
xmdn_b    out_b     g_dn_b    vss       vss     sg13_lv_nmos w=90u  l=0.13u ng=10

* ---------------------------------------------------------------- zero path
* za is off only in the minus state and zb only in the plus state, so the
* pair conducts in the two zero states while each gate toggles once a cycle.
xmza      out_a     g_za      zmid      vss     sg13_lv_nmos w=130u l=0.13u ng=13   ; pair 18 ohm tt, 30 ohm ss_cold
xmzb      zmid      g_zb      out_b     vss     sg13_lv_nmos w=130u l=0.13u ng=13

* ---------------------------------------------------------------- keepers
xmka1     out_a     g_za      kmid_a    vss     sg13_lv_nmos w=6u   l=0.13u ng=2    ; common mode only
xmka2     kmid_a    g_zb      vmid      vss     sg13_lv_nmos w=6u   l=0.13u ng=2
xmkb1     out_b     g_zb      kmid_b    vss     sg13_lv_nmos w=6u   l=0.13u ng=2
xmkb2     kmid_b    g_za      vmid      vss     sg13_lv_nmos w=6u   l=0.13u ng=2

* ---------------------------------------------------------------- pull-down drivers
* A pull-down gate rises only through the PMOS on its own zero gate, so it
* waits until that zero switch is off.
xmdib_n   dn_b_n    dn_b      vss       vss     sg13_lv_nmos w=16u  l=0.13u ng=2
xmdib_p   dn_b_n    dn_b      vdd       vdd     sg13_lv_pmos w=40u  l=0.13u ng=4
xmdsb     g_dn_b_m  g_zb      vdd       vdd     sg13_lv_pmos w=32u  l=0.13u ng=3    ; senses zb off, gate reaches vbst
xmdcb     g_dn_b    dn_b_n    g_dn_b_m  vdd     sg13_lv_pmos w=32u  l=0.13u ng=3
xmdlb     g_dn_b    dn_b_n    vss       vss     sg13_lv_nmos w=32u  l=0.13u ng=3    ; fast turn-off, not interlocked

xmdia_n   dn_a_n    dn_a      vss       vss     sg13_lv_nmos w=16u  l=0.13u ng=2
xmdia_p   dn_a_n    dn_a      vdd       vdd     sg13_lv_pmos w=40u  l=0.13u ng=4
xmdsa     g_dn_a_m  g_za      vdd       vdd     sg13_lv_pmos w=32u  l=0.13u ng=3
xmdca     g_dn_a    dn_a_n    g_dn_a_m  vdd     sg13_lv_pmos w=32u  l=0.13u ng=3
xmdla     g_dn_a    dn_a_n    vss       vss     sg13_lv_nmos w=32u  l=0.13u ng=3

* ---------------------------------------------------------------- pull-up drivers
* A pull-up turns on only after the pull-down of its own drain is sensed off.
xmoa_n    dn_a_off  g_dn_a    vss       vss     sg13_lv_nmos w=16u  l=0.13u ng=2    ; low threshold, holds its output against the stack Miller kick
xmoa_p    dn_a_off  g_dn_a    vdd       vdd     sg13_lv_pmos w=16u  l=0.13u ng=2
xmupa_p   g_up_a    up_a      vdd       vdd     sg13_lv_pmos w=80u  l=0.13u ng=8    ; fast turn-off, not interlocked
xmupa_s   g_up_a    dn_a_off  g_up_a_m  vss     sg13_lv_nmos w=56u  l=0.13u ng=6
xmupa_c   g_up_a_m  up_a      vss       vss     sg13_lv_nmos w=56u  l=0.13u ng=6

xmob_n    dn_b_off  g_dn_b    vss       vss     sg13_lv_nmos w=16u  l=0.13u ng=2
xmob_p    dn_b_off  g_dn_b    vdd       vdd     sg13_lv_pmos w=16u  l=0.13u ng=2
xmupb_p   g_up_b    up_b      vdd       vdd     sg13_lv_pmos w=80u  l=0.13u ng=8
xmupb_s   g_up_b    dn_b_off  g_up_b_m  vss     sg13_lv_nmos w=56u  l=0.13u ng=6
xmupb_c   g_up_b_m  up_b      vss       vss     sg13_lv_nmos w=56u  l=0.13u ng=6

* ---------------------------------------------------------------- zb driver
* zb_on_n follows the dn_b command through the pass device only while up_a is
* sensed off, so zb turns on after up_a is off and turns off with dn_b's
* command. The pull-up gate is coupled from zb_on_n and refreshed to vbst by
* the cross-coupled pair. Pull-up and pull-down are cascoded so that vbst never
* lies across a single device.
xmzbx     zb_on_n   g_up_a    dn_b      vss     sg13_lv_nmos w=12u  l=0.13u ng=1
xmzbu     zb_on_n   g_up_a    vdd       vdd     sg13_lv_pmos w=6u   l=0.13u ng=1
xmzbc     zb_on_n   dn_b_n    vdd       vdd     sg13_lv_pmos w=12u  l=0.13u ng=1
xmzbi_n   zb_on     zb_on_n   vss       vss     sg13_lv_nmos w=4u   l=0.13u ng=1
xmzbi_p   zb_on     zb_on_n   vdd       vdd     sg13_lv_pmos w=8u   l=0.13u ng=1
xczbp     zb_on_n   zb_pg     cap_cmim  w=16u l=16u                                 ; 5x the pull-up gate
xczbq     zb_on     zb_qg     cap_cmim  w=6u  l=6u
xmzbk     zb_pg     zb_qg     vbst      vbst    sg13_lv_pmos w=8u   l=0.13u ng=1
xmzbq     zb_qg     zb_pg     vbst      vbst    sg13_lv_pmos w=8u   l=0.13u ng=1
xmzbpu    zb_pm     zb_pg     vbst      vbst    sg13_lv_pmos w=80u  l=0.13u ng=8
xmzbpc    g_zb      vcas      zb_pm     vbst    sg13_lv_pmos w=80u  l=0.13u ng=8    ; cascode holds zb_pm above 0.5 V
xmzbnc    g_zb      vdd       zb_nm     vss     sg13_lv_nmos w=50u  l=0.13u ng=5    ; cascode keeps vbst off the switch
xmzbns    zb_nm     dn_b      vss       vss     sg13_lv_nmos w=50u  l=0.13u ng=5
* The follower lifts g_zb to about 0.7 V from vdd before the slower vbst
* pull-up takes over, which saves vbst charge.
xmzbf2    vdd       dn_b_n    zb_fm     vss     sg13_lv_nmos w=32u  l=0.13u ng=3
xmzbf1    zb_fm     g_up_a    g_zb      vss     sg13_lv_nmos w=32u  l=0.13u ng=3

* ---------------------------------------------------------------- za driver
xmzax     za_on_n   g_up_b    dn_a      vss     sg13_lv_nmos w=12u  l=0.13u ng=1
xmzau     za_on_n   g_up_b    vdd       vdd     sg13_lv_pmos w=6u   l=0.13u ng=1
xmzac     za_on_n   dn_a_n    vdd       vdd     sg13_lv_pmos w=12u  l=0.13u ng=1
xmzai_n   za_on     za_on_n   vss       vss     sg13_lv_nmos w=4u   l=0.13u ng=1
xmzai_p   za_on     za_on_n   vdd       vdd     sg13_lv_pmos w=8u   l=0.13u ng=1
xczap     za_on_n   za_pg     cap_cmim  w=16u l=16u
xczaq     za_on     za_qg     cap_cmim  w=6u  l=6u
xmzak     za_pg     za_qg     vbst      vbst    sg13_lv_pmos w=8u   l=0.13u ng=1
xmzaq     za_qg     za_pg     vbst      vbst    sg13_lv_pmos w=8u   l=0.13u ng=1
xmzapu    za_pm     za_pg     vbst      vbst    sg13_lv_pmos w=80u  l=0.13u ng=8
xmzapc    g_za      vcas      za_pm     vbst    sg13_lv_pmos w=80u  l=0.13u ng=8
xmzanc    g_za      vdd       za_nm     vss     sg13_lv_nmos w=50u  l=0.13u ng=5
xmzans    za_nm     dn_a      vss       vss     sg13_lv_nmos w=50u  l=0.13u ng=5
xmzaf2    vdd       dn_a_n    za_fm     vss     sg13_lv_nmos w=32u  l=0.13u ng=3
xmzaf1    za_fm     g_up_b    g_za      vss     sg13_lv_nmos w=32u  l=0.13u ng=3

* ---------------------------------------------------------------- cascode bias
* VDD/15 keeps the cascode gate-source below 1.65 V with vbst at its maximum.
xrcas1    vdd       vcas      vss       rppd w=0.5u l=110u                            ; 57 kohm, 20 uA
xrcas2    vcas      vss       vss       rppd w=0.5u l=8u
xccas     vcas      vss       cap_cmim  w=20u l=20u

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
