* ----------------------------------------------------------------------------
* midbuf.spice  push-pull mid-rail buffer
* ----------------------------------------------------------------------------

* midbuf_core keeps the follower sources (drive) apart from vmid, which
* holds the reservoir and the error amplifier input, and midbuf joins
* them. The loop-gain testbench breaks the loop between the two.

* ---------------------------------------------------------------- core
.subckt midbuf_core mid_en drive vmid vdd_mid vss

* enable
xmeninp  mid_enb mid_en  vdd_mid vdd_mid sg13_lv_pmos w=1u   l=0.13u    ; minimum
xmeninn  mid_enb mid_en  vss     vss     sg13_lv_nmos w=0.5u l=0.13u    ; minimum

* divider reference
* xcref makes the reference rise from ground with a 30 ns time constant,
* so vmid and vbst follow a ramp at enable instead of overshooting a step.
xmdiv    reft    mid_enb vdd_mid vdd_mid sg13_lv_pmos w=16u  l=0.13u ng=2 ; 0.15 kohm, 0.06 % of the leg
xrtop    reft    ref     vss  rppd w=0.5u l=230u                       ; 120 kohm, 5 uA
xrbot    ref     vss     vss  rppd w=0.5u l=230u                       ; same device as xrtop
xcref    ref     vss     cap_cmim w=18u l=18u                          ; 0.5 pF

* bias
xmbsw    bsw     mid_enb vdd_mid vdd_mid sg13_lv_pmos w=2u   l=0.13u    ; drops under 10 mV
xrbias   bsw     nbias   vss  rppd w=0.5u l=240u                       ; 125 kohm, 7 uA at tt
xmbias   nbias   nbias   vss     vss     sg13_lv_nmos w=2u   l=1u       ; long for matching to the tails

* error amplifier
* The tails are split and joined by xrdeg. The pair is degenerated for
* small signals only, so the slew current is the full tail while the
* gain-bandwidth falls about fivefold, and xcc can be small.
xmta     sa      nbias   vss     vss     sg13_lv_nmos w=1u   l=1u       ; half the bias each
xmtb     sb      nbias   vss     vss     sg13_lv_nmos w=1u   l=1u       ; half the bias each
xrdeg    sa      sb      vss  rppd w=0.5u l=288u                       ; 150 kohm, gm x Rs near 4
xmin1    mir     vmid    sa      vss     sg13_lv_nmos w=8u   l=2u       ; weak inversion, 0.3 V Vgs at ss_cold
xmin2    gc      ref     sb      vss     sg13_lv_nmos w=8u   l=2u       ; matches xmin1
xmld1    mir     mir     vdd_mid vdd_mid sg13_lv_pmos w=8u   l=2u       ; Vsg close to that of xmpc
xmld2    gc      mir     vdd_mid vdd_mid sg13_lv_pmos w=8u   l=2u       ; matches xmld1
xcc      gc      vmid    cap_cmim w=12u l=12u                          ; 0.22 pF Miller, PM 70 deg at ss_cold
xmgcoff  gc      mid_en  vdd_mid vdd_mid sg13_lv_pmos w=1u   l=0.13u    ; minimum

* replica chain
xmpc     ng      gc      vdd_mid vdd_mid sg13_lv_pmos w=8u   l=0.5u     ; chain current with 0.12 V Vsd at tt
xmnd     ng      ng      x       vss     sg13_lv_nmos w=2u   l=1u       ; 1/8 of xmno
xmpd     pg      pg      x       x       sg13_lv_pmos w=8u   l=0.13u    ; 1/8 of xmpo, well on source
xrb      pg      pgb     vss  rppd w=0.5u l=34u                        ; 18 kohm, 9 uA at tt
xmrbsw   pgb     mid_en  vss     vss     sg13_lv_nmos w=2u   l=0.13u    ; 0.5 kohm in series with xrb
xmngoff  ng      mid_enb vss     vss     sg13_lv_nmos w=1u   l=0.13u    ; minimum
xmpgoff  pg      mid_en  vdd_mid vdd_mid sg13_lv_pmos w=1u   l=0.13u    ; minimum

* followers
* The PMOS wells sit on their sources, which lowers the threshold by
* about 70 mV and keeps the chain out of deep weak inversion at ss_cold.
xmno     vdd_mid ng      drive   vss     sg13_lv_nmos w=16u  l=1u   ng=4 ; 75 uA at tt, long for low Vgs
xmpo     vss     pg      drive   drive   sg13_lv_pmos w=64u  l=0.13u ng=8 ; 75 uA at tt

* reservoir
* vmid is grounded while the buffer is off, so vboost never chases a
* floating reference when mid_en rises.
xcres    vmid    vss     cap_cmim w=160u l=160u                        ; 38 pF
xmvoff   vmid    mid_enb vss     vss     sg13_lv_nmos w=2u   l=0.13u    ; empties xcres in 0.1 us

* wire estimates
cwng     ng      vss     5f
cwpg     pg      vss     5f
cwgc     gc      vss     3f
cwdrive  drive   vss     20f
cwvmid   vmid    vss     20f

.ends midbuf_core

* ---------------------------------------------------------------- buffer
.subckt midbuf mid_en vmid vdd_mid vss
xcore    mid_en  vmid    vmid    vdd_mid vss     midbuf_core
.ends midbuf
