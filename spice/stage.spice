* ----------------------------------------------------------------------------
* stage.spice  differential three-level Class-D stage
* ----------------------------------------------------------------------------

.subckt stage up_a dn_a up_b dn_b zero out_a out_b vmid vbst vdd_pa vdd vss

* ------------------------------------------------------------------ switches
xmup_a      out_a          g_up_a         vdd_pa         vdd_pa  sg13_lv_pmos w=160u l=0.13u ng=16         ; about 13 ohm at tt
xmdn_a      out_a          g_dn_a         vss            vss     sg13_lv_nmos w=90u l=0.13u ng=10          ; about 7 ohm, so up plus down is 20 ohm
xmup_b      out_b          g_up_b         vdd_pa         vdd_pa  sg13_lv_pmos w=160u l=0.13u ng=16
xmdn_b      out_b          g_dn_b         vss            vss     sg13_lv_nmos w=90u l=0.13u ng=10
xmzero_a    out_a          g_zero         out_b          vss     sg13_lv_nmos w=40u l=0.13u ng=4           ; with the keepers 17 ohm at tt, within 20% of up plus down
xmzero_b    out_b          g_zero         out_a          vss     sg13_lv_nmos w=40u l=0.13u ng=4           ; mirror half
xmkeep_a    out_a          g_zero         vmid           vss     sg13_lv_nmos w=10u l=0.13u ng=2           ; holds the common mode only
xmkeep_b    out_b          g_zero         vmid           vss     sg13_lv_nmos w=10u l=0.13u ng=2

* ------------------------------------------------------------- input buffers
xmupi_an    up_inv_a       up_a           vss            vss     sg13_lv_nmos w=10u l=0.13u ng=2           ; input load shared by all five pins
xmupi_ap    up_inv_a       up_a           vdd            vdd     sg13_lv_pmos w=20u l=0.13u ng=4
xmupb_an    up_buf_a       up_inv_a       vss            vss     sg13_lv_nmos w=25u l=0.13u ng=5
xmupb_ap    up_buf_a       up_inv_a       vdd            vdd     sg13_lv_pmos w=50u l=0.13u ng=10
xmdni_an    dn_inv_a       dn_a           vss            vss     sg13_lv_nmos w=10u l=0.13u ng=2
xmdni_ap    dn_inv_a       dn_a           vdd            vdd     sg13_lv_pmos w=20u l=0.13u ng=4
xmdnb_an    dn_buf_a       dn_inv_a       vss            vss     sg13_lv_nmos w=6u l=0.13u ng=1
xmdnb_ap    dn_buf_a       dn_inv_a       vdd            vdd     sg13_lv_pmos w=12u l=0.13u ng=2
xmupi_bn    up_inv_b       up_b           vss            vss     sg13_lv_nmos w=10u l=0.13u ng=2
xmupi_bp    up_inv_b       up_b           vdd            vdd     sg13_lv_pmos w=20u l=0.13u ng=4
xmupb_bn    up_buf_b       up_inv_b       vss            vss     sg13_lv_nmos w=25u l=0.13u ng=5
xmupb_bp    up_buf_b       up_inv_b       vdd            vdd     sg13_lv_pmos w=50u l=0.13u ng=10
xmdni_bn    dn_inv_b       dn_b           vss            vss     sg13_lv_nmos w=10u l=0.13u ng=2
xmdni_bp    dn_inv_b       dn_b           vdd            vdd     sg13_lv_pmos w=20u l=0.13u ng=4
xmdnb_bn    dn_buf_b       dn_inv_b       vss            vss     sg13_lv_nmos w=6u l=0.13u ng=1
xmdnb_bp    dn_buf_b       dn_inv_b       vdd            vdd     sg13_lv_pmos w=12u l=0.13u ng=2
xmzeroin    zero_inv       zero           vss            vss     sg13_lv_nmos w=10u l=0.13u ng=2
xmzeroip    zero_inv       zero           vdd            vdd     sg13_lv_pmos w=20u l=0.13u ng=4
xmzerobn    zero_buf       zero_inv       vss            vss     sg13_lv_nmos w=20u l=0.13u ng=4
xmzerobp    zero_buf       zero_inv       vdd            vdd     sg13_lv_pmos w=40u l=0.13u ng=8

* --------------------------------------------------------- interlock sensors
* A pull-up may turn on once its own pull-down and the zero switch are off. The PMOS
* on g_zero sits next to vdd, so its drain never falls below |Vtp| while g_zero is at
* vbst.
xmperm_apz  up_permit_a_mid g_zero         vdd            vdd     sg13_lv_pmos w=30u l=0.13u ng=6          ; fanout 2 into the pull-up enable
xmperm_apd  up_permit_a    g_dn_a         up_permit_a_mid vdd     sg13_lv_pmos w=30u l=0.13u ng=6
xmperm_and  up_permit_a    g_dn_a         vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1
xmperm_anz  up_permit_a    zero_on        vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1
xmperm_bpz  up_permit_b_mid g_zero         vdd            vdd     sg13_lv_pmos w=30u l=0.13u ng=6
xmperm_bpd  up_permit_b    g_dn_b         up_permit_b_mid vdd     sg13_lv_pmos w=30u l=0.13u ng=6
xmperm_bnd  up_permit_b    g_dn_b         vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1
xmperm_bnz  up_permit_b    zero_on        vss            vss     sg13_lv_nmos w=4u l=0.13u ng=1

* ----------------------------------------------------------- pull-up drivers
xmgup_ap    g_up_a         up_buf_a       vdd            vdd     sg13_lv_pmos w=150u l=0.13u ng=30         ; turn-off, fast
xmgup_an1   g_up_a         up_buf_a       g_up_a_mid     vss     sg13_lv_nmos w=70u l=0.13u ng=14          ; turn-on through the permit
xmgup_an2   g_up_a_mid     up_permit_a    vss            vss     sg13_lv_nmos w=70u l=0.13u ng=14
xmgup_bp    g_up_b         up_buf_b       vdd            vdd     sg13_lv_pmos w=150u l=0.13u ng=30
xmgup_bn1   g_up_b         up_buf_b       g_up_b_mid     vss     sg13_lv_nmos w=70u l=0.13u ng=14
xmgup_bn2   g_up_b_mid     up_permit_b    vss            vss     sg13_lv_nmos w=70u l=0.13u ng=14

* --------------------------------------------------------- pull-down drivers
* The command gate waits for the own pull-up gate to rise, and the driver waits for
* g_zero to fall below vdd - |Vtp|.
xmcmd_ap1   dn_cmd_a       dn_buf_a       vdd            vdd     sg13_lv_pmos w=12u l=0.13u ng=2
xmcmd_ap2   dn_cmd_a       g_up_a         vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xmcmd_an1   dn_cmd_a       dn_buf_a       dn_cmd_a_mid   vss     sg13_lv_nmos w=30u l=0.13u ng=6
xmcmd_an2   dn_cmd_a_mid   g_up_a         vss            vss     sg13_lv_nmos w=30u l=0.13u ng=6
xmgdn_ap1   g_dn_a_mid     g_zero         vdd            vdd     sg13_lv_pmos w=40u l=0.13u ng=8           ; zero-off sense, next to vdd for the same reason
xmgdn_ap2   g_dn_a         dn_cmd_a       g_dn_a_mid     vdd     sg13_lv_pmos w=50u l=0.13u ng=10
xmgdn_an    g_dn_a         dn_cmd_a       vss            vss     sg13_lv_nmos w=25u l=0.13u ng=5           ; turn-off, fast
xmcmd_bp1   dn_cmd_b       dn_buf_b       vdd            vdd     sg13_lv_pmos w=12u l=0.13u ng=2
xmcmd_bp2   dn_cmd_b       g_up_b         vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xmcmd_bn1   dn_cmd_b       dn_buf_b       dn_cmd_b_mid   vss     sg13_lv_nmos w=30u l=0.13u ng=6
xmcmd_bn2   dn_cmd_b_mid   g_up_b         vss            vss     sg13_lv_nmos w=30u l=0.13u ng=6
xmgdn_bp1   g_dn_b_mid     g_zero         vdd            vdd     sg13_lv_pmos w=40u l=0.13u ng=8
xmgdn_bp2   g_dn_b         dn_cmd_b       g_dn_b_mid     vdd     sg13_lv_pmos w=50u l=0.13u ng=10
xmgdn_bn    g_dn_b         dn_cmd_b       vss            vss     sg13_lv_nmos w=25u l=0.13u ng=5

* -------------------------------------------------------------- zero command
* zero_on_n falls in the zero window once both pull-up gates are above Vtn.
xmcmdz_pz   zero_on_n      zero_buf       vdd            vdd     sg13_lv_pmos w=40u l=0.13u ng=8
xmcmdz_pua  zero_on_n      g_up_a         vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xmcmdz_pub  zero_on_n      g_up_b         vdd            vdd     sg13_lv_pmos w=4u l=0.13u ng=1
xmcmdz_n1   zero_on_n      zero_buf       zero_on_n_1    vss     sg13_lv_nmos w=50u l=0.13u ng=10          ; drives the coupling capacitor and the cascoded pull-down
xmcmdz_n2   zero_on_n_1    g_up_a         zero_on_n_2    vss     sg13_lv_nmos w=50u l=0.13u ng=10
xmcmdz_n3   zero_on_n_2    g_up_b         vss            vss     sg13_lv_nmos w=50u l=0.13u ng=10
xmzonn      zero_on        zero_on_n      vss            vss     sg13_lv_nmos w=12u l=0.13u ng=2           ; drives the source follower
xmzonp      zero_on        zero_on_n      vdd            vdd     sg13_lv_pmos w=24u l=0.13u ng=5

* --------------------------------------------------------------- zero driver
* The pull-up gate is coupled from zero_on_n and clamped to vbst while the pull-up is off,
* so no gate here sees more than about VDD. The cascode bias near VDD/4 keeps every
* device below 1.5 V with vbst at 1.70 V.
xccp        zero_on_n      zero_pgate     cap_cmim w=35u l=35u                                             ; five times the pull-up gate
xmclamp     zero_pgate     zero_pmid      vbst           vbst    sg13_lv_pmos w=16u l=0.13u ng=3
xmzpu       zero_pmid      zero_pgate     vbst           vbst    sg13_lv_pmos w=200u l=0.13u ng=40         ; rise to vbst in about 50 ps at tt
xmzpc       g_zero         cascode_bias   zero_pmid      vbst    sg13_lv_pmos w=200u l=0.13u ng=40
xmzfol      vdd            zero_on        g_zero         vss     sg13_lv_nmos w=60u l=0.13u ng=12
xmzpdc      g_zero         vdd            zero_nmid      vss     sg13_lv_nmos w=80u l=0.13u ng=16          ; cascode, holds vbst off the pull-down
xmzpd       zero_nmid      zero_on_n      vss            vss     sg13_lv_nmos w=80u l=0.13u ng=16
xrbias1     vdd            cascode_bias   vss            rppd w=0.5u l=115u                                ; 60 kohm, 15 uA
xrbias2     cascode_bias   vss            vss            rppd w=0.5u l=38u
xcbias      cascode_bias   vss            cap_cmim w=20u l=20u

* ------------------------------------------------------------ wire estimates
cw_out_a      out_a          vss            30f
cw_out_b      out_b          vss            30f
cw_g_up_a     g_up_a         vss            10f
cw_g_up_b     g_up_b         vss            10f
cw_g_dn_a     g_dn_a         vss            8f
cw_g_dn_b     g_dn_b         vss            8f
cw_g_zero     g_zero         vss            15f
cw_zero_on_n  zero_on_n      vss            8f
cw_zero_pgate zero_pgate     vss            5f

.ends stage
