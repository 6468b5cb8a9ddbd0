* ----------------------------------------------------------------------------
* vboost.spice  regulated zero-switch gate supply
* ----------------------------------------------------------------------------

* Two flying capacitors take turns, each charged to vdd and then stacked
* on vdd to top up vbst. The pump state flips once per two clock cycles,
* and only when the comparator finds the level-shifted vbst below vmid, so
* each flip is one transfer. Both top plates stay between vdd/4 and
* vbst + 0.3 V because a transfer switch is always on while its bottom
* plate is high.

* ---------------------------------------------------------------- gates
.subckt vboost_inv in out vdd vss wn=1u wp=2u ng=1
xmp      out     in      vdd     vdd     sg13_lv_pmos w={wp} l=0.13u ng={ng}
xmn      out     in      vss     vss     sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends vboost_inv

.subckt vboost_nand2 a b out vdd vss
xmpa     out     a       vdd     vdd     sg13_lv_pmos w=6u   l=0.13u
xmpb     out     b       vdd     vdd     sg13_lv_pmos w=6u   l=0.13u
xmna     out     a       mid     vss     sg13_lv_nmos w=6u   l=0.13u
xmnb     mid     b       vss     vss     sg13_lv_nmos w=6u   l=0.13u
.ends vboost_nand2

.subckt vboost_nor2 a b out vdd vss
xmpa     mid     a       vdd     vdd     sg13_lv_pmos w=8u   l=0.13u
xmpb     out     b       mid     vdd     sg13_lv_pmos w=8u   l=0.13u
xmna     out     a       vss     vss     sg13_lv_nmos w=2u   l=0.13u
xmnb     out     b       vss     vss     sg13_lv_nmos w=2u   l=0.13u
.ends vboost_nor2

.subckt vboost_nor3 a b c out vdd vss
xmpa     mid1    a       vdd     vdd     sg13_lv_pmos w=3u   l=0.13u
xmpb     mid2    b       mid1    vdd     sg13_lv_pmos w=3u   l=0.13u
xmpc     out     c       mid2    vdd     sg13_lv_pmos w=3u   l=0.13u
xmna     out     a       vss     vss     sg13_lv_nmos w=1u   l=0.13u
xmnb     out     b       vss     vss     sg13_lv_nmos w=1u   l=0.13u
xmnc     out     c       vss     vss     sg13_lv_nmos w=1u   l=0.13u
.ends vboost_nor3

* ---------------------------------------------------------------- comparator
* The preamplifier lifts the common mode from vmid to near vdd, so the
* latch behind it resolves within a half cycle of the divided clock at
* ss_cold, where vmid alone leaves its input pair in weak inversion.
.subckt vboost_pre inp inn outp outn en vdd vss
xmbsw    bsw     enb     vdd     vdd     sg13_lv_pmos w=2u   l=0.13u    ; drops under 10 mV
xmenb1   enb     en      vdd     vdd     sg13_lv_pmos w=1u   l=0.13u    ; minimum
xmenb2   enb     en      vss     vss     sg13_lv_nmos w=0.5u l=0.13u    ; minimum
xrb      bsw     nb      vss  rppd w=0.5u l=50u                        ; 26 kohm, 30 uA reference
xmb      nb      nb      vss     vss     sg13_lv_nmos w=2u   l=0.5u     ; reference for xmt
xmt      s       nb      vss     vss     sg13_lv_nmos w=10u  l=0.5u ng=2 ; 5x, 150 uA tail
xm1      outn    inp     s       vss     sg13_lv_nmos w=8u   l=0.35u ng=2 ; 0.35u for the low threshold
xm2      outp    inn     s       vss     sg13_lv_nmos w=8u   l=0.35u ng=2 ; matches xm1
xr1      vdd     outn    vss  rppd w=1u l=19u                          ; 5 kohm, output near vdd - 0.25 V
xr2      vdd     outp    vss  rppd w=1u l=19u                          ; matches xr1
.ends vboost_pre

* StrongARM latch, evaluates while clk is high, outputs high in reset
* The divided clock leaves only about 0.22 ns of reset in each 0.82 ns
* period, so the reset devices must clear a decision within it. Half-size
* reset devices left 10 to 25 mV of hysteresis.
.subckt vboost_cmp clk inp inn outp outn vdd vss
xmtail   s       clk     vss     vss     sg13_lv_nmos w=16u  l=0.13u ng=4 ; never limits the pair
xmin1    d1      inp     s       vss     sg13_lv_nmos w=8u   l=0.13u ng=2 ; sized against kickback into xpre
xmin2    d2      inn     s       vss     sg13_lv_nmos w=8u   l=0.13u ng=2 ; matches xmin1
xmx1     outn    outp    d1      vss     sg13_lv_nmos w=8u   l=0.13u ng=2 ; regeneration at 1.08 V
xmx2     outp    outn    d2      vss     sg13_lv_nmos w=8u   l=0.13u ng=2 ; matches xmx1
xmy1     outn    outp    vdd     vdd     sg13_lv_pmos w=4u   l=0.13u    ; regeneration
xmy2     outp    outn    vdd     vdd     sg13_lv_pmos w=4u   l=0.13u    ; matches xmy1
xmr1     outn    clk     vdd     vdd     sg13_lv_pmos w=4u   l=0.13u    ; reset within 0.2 ns
xmr2     outp    clk     vdd     vdd     sg13_lv_pmos w=4u   l=0.13u    ; matches xmr1
xmr3     d1      clk     vdd     vdd     sg13_lv_pmos w=2u   l=0.13u    ; clears the last decision
xmr4     d2      clk     vdd     vdd     sg13_lv_pmos w=2u   l=0.13u    ; clears the last decision
xmq1     d1      clk     d2      vdd     sg13_lv_pmos w=4u   l=0.13u    ; equalizes, no memory at ss_cold
xmq2     outn    clk     outp    vdd     sg13_lv_pmos w=4u   l=0.13u    ; equalizes
.ends vboost_cmp

* ---------------------------------------------------------------- flip-flops
* static master-slave flip-flop, q follows d at the rising ck
.subckt vboost_dff d q qb ck ckb vdd vss
xtm1     d       ckb     m1      vss     sg13_lv_nmos w=2u   l=0.13u
xtm2     d       ck      m1      vdd     sg13_lv_pmos w=4u   l=0.13u
xim      m1      m2      vdd vss vboost_inv wn=2u   wp=4u
xifm     m2      m1f     vdd vss vboost_inv wn=0.5u wp=1u
xtfm1    m1f     ck      m1      vss     sg13_lv_nmos w=0.5u l=0.13u
xtfm2    m1f     ckb     m1      vdd     sg13_lv_pmos w=1u   l=0.13u
xts1     m2      ck      qb      vss     sg13_lv_nmos w=2u   l=0.13u
xts2     m2      ckb     qb      vdd     sg13_lv_pmos w=4u   l=0.13u
xis      qb      q       vdd vss vboost_inv wn=4u   wp=8u
xifs     q       s1f     vdd vss vboost_inv wn=0.5u wp=1u
xtfs1    s1f     ckb     qb      vss     sg13_lv_nmos w=0.5u l=0.13u
xtfs2    s1f     ck      qb      vdd     sg13_lv_pmos w=1u   l=0.13u
.ends vboost_dff

* true single-phase clock divider, out toggles at each rising ck
* A static flip-flop does not toggle at 2.44 GHz at ss_hot. The small
* capacitors hold the floating nodes a, b, x and y within the drain-source
* limit, which clock feedthrough otherwise breaks by 0.1 V at ff_cold.
.subckt vboost_tspc ck out vdd vss
xm1      a       out     vdd     vdd     sg13_lv_pmos w=4u   l=0.13u
xm2      x       ck      a       vdd     sg13_lv_pmos w=4u   l=0.13u
xm3      x       out     vss     vss     sg13_lv_nmos w=2u   l=0.13u
xm4      y       ck      vdd     vdd     sg13_lv_pmos w=4u   l=0.13u
xm5      y       x       b       vss     sg13_lv_nmos w=3u   l=0.13u
xm6      b       ck      vss     vss     sg13_lv_nmos w=3u   l=0.13u
xm7      out     y       vdd     vdd     sg13_lv_pmos w=4u   l=0.13u
xm8      out     ck      c       vss     sg13_lv_nmos w=3u   l=0.13u
xm9      c       y       vss     vss     sg13_lv_nmos w=3u   l=0.13u
xca      a       vdd     cap_cmim w=4u   l=4u                          ; 24 fF
xcb      b       vss     cap_cmim w=4u   l=4u                          ; 24 fF
xcx      x       vss     cap_cmim w=2.6u l=2.6u                        ; 10 fF
xcy      y       vdd     cap_cmim w=2u   l=2u                          ; 6 fF
.ends vboost_tspc

* ---------------------------------------------------------------- pump
.subckt vboost clk mid_en vbst vmid vdd vss

* clock input and divide by two
* xrdiv defines the divider output while the clock is stopped, which the
* operating point needs because the dynamic output then floats.
xck1     clk     mid_en  ckb0    vdd vss vboost_nand2
xck2     ckb0    ck      vdd vss vboost_inv wn=4u  wp=8u
xdiv     ck      dvb     vdd vss vboost_tspc
xrdiv    dvb     vss     vss  rppd w=0.5u l=192u                       ; 100 kohm
xdv0     dvb     dv      vdd vss vboost_inv wn=2u  wp=4u
xdvb1    dv      dvi     vdd vss vboost_inv wn=4u  wp=8u
xdvb2    dvb     dvbi    vdd vss vboost_inv wn=4u  wp=8u

* comparator, evaluates while dv is high
xcen     dvi     mid_enb cclk    vdd vss vboost_nor2
xpre     tap     vmid    pp      pn      mid_en  vdd vss vboost_pre
xcmp     cclk    pp      pn      hi      lo      vdd vss vboost_cmp

* decision latch, cleared while mid_en is low
* Equal inverters load the two latch outputs, so the comparator sees no
* offset from the state of the flip-flop behind it.
xhi      hi      hib     vdd vss vboost_inv wn=1u wp=1.5u
xlo      lo      lob     vdd vss vboost_inv wn=1u wp=1.5u
xenb     mid_en  mid_enb vdd vss vboost_inv wn=1u wp=2u
xsr1     lob     hold    qd      q       vdd vss vboost_nor3
xsr2     hib     vss     q       qd      vdd vss vboost_nor3

* hold while vmid is too low for the preamplifier
* With both comparator inputs below threshold the decision would follow
* the latch offset, and vbst would run away while vmid starts up. xmvd has
* the preamplifier length, so the hold tracks its threshold.
xmvd     vlow    vmid    vss     vss     sg13_lv_nmos w=1u   l=0.35u    ; preamplifier length
xmvp     vlow    vss     vdd     vdd     sg13_lv_pmos w=0.5u l=8u       ; 2 uA pull-up
xhold1   vlow    mid_enb holdb   vdd vss vboost_nor2
xhold2   holdb   hold    vdd vss vboost_inv wn=1u wp=2u

* pump state, flipped as dv falls after a decision for charge
xmu1     st      qd      tgl     vss     sg13_lv_nmos w=1u   l=0.13u
xmu2     st      q       tgl     vdd     sg13_lv_pmos w=2u   l=0.13u
xmu3     stb     q       tgl     vss     sg13_lv_nmos w=1u   l=0.13u
xmu4     stb     qd      tgl     vdd     sg13_lv_pmos w=2u   l=0.13u
xstate   tgl     st      stb     dvi     dvbi    vdd vss vboost_dff
xpg1     st      pclkb   vdd vss vboost_inv wn=6u  wp=12u ng=2
xpg2     pclkb   pclk    vdd vss vboost_inv wn=16u wp=32u ng=4

* phase split, pass gate against inverter for equal delay
xpsn     pclk    vdd     pha     vss     sg13_lv_nmos w=16u  l=0.13u ng=4
xpsp     pclk    vss     pha     vdd     sg13_lv_pmos w=32u  l=0.13u ng=4
xpsi     pclk    phb     vdd vss vboost_inv wn=16u wp=32u ng=4

* transfer-switch gates, coupled from vdd and clamped to vbst
* The last driver falls slower than it rises, so one transfer switch is
* off before the other turns on. Both drivers are held high while mid_en is
* low, so the first edge after enable takes a gate down from vbst.
* The resistors across the coupling capacitors set the idle state. Without
* them nothing pulls a coupled gate below vbst while the pump is stopped,
* both gates drift to vbst, and the first rising driver kicks one of them
* to vbst + 1 V, over the oxide limit. With them the gate behind a low
* driver settles at ground, and the next rising edge lifts it only to
* 0.85 vdd before the latch restores it.
xga1     pha     mid_en  ga1     vdd vss vboost_nand2
xga2     ga1     ga2     vdd vss vboost_inv wn=16u wp=16u ng=4
xga3     ga2     gad     vdd vss vboost_inv wn=24u wp=144u ng=18
xgb1     phb     mid_en  gb1     vdd vss vboost_nand2
xgb2     gb1     gb2     vdd vss vboost_inv wn=16u wp=16u ng=4
xgb3     gb2     gbd     vdd vss vboost_inv wn=24u wp=144u ng=18
xcga     ga      gad     cap_cmim w=49u l=49u                          ; 3.6 pF, 0.85 of the swing
xcgb     gb      gbd     cap_cmim w=49u l=49u                          ; matches xcga
xrga     ga      gad     vss  rppd w=0.5u l=192u                       ; 100 kohm, 360 ns with xcga
xrgb     gb      gbd     vss  rppd w=0.5u l=192u                       ; matches xrga
xlta     ga      gb      vbst    vbst    sg13_lv_pmos w=12u  l=0.13u ng=3 ; restores the high level
xltb     gb      ga      vbst    vbst    sg13_lv_pmos w=12u  l=0.13u ng=3 ; matches xlta

* bottom-plate drivers
* Six stages put the plate edges after the transfer-switch gates, and
* the slow rise keeps the top plate within 0.3 V of vbst.
xba1     pha     ba1     vdd vss vboost_inv wn=2u   wp=4u
xba2     ba1     ba2     vdd vss vboost_inv wn=2u   wp=4u
xba3     ba2     ba3     vdd vss vboost_inv wn=4u   wp=8u
xba4     ba3     ba4     vdd vss vboost_inv wn=18u  wp=36u  ng=4
xba5     ba4     ba5     vdd vss vboost_inv wn=36u  wp=96u  ng=12
xba6     ba5     ba      vdd vss vboost_inv wn=120u wp=240u ng=30
xbb1     phb     bb1     vdd vss vboost_inv wn=2u   wp=4u
xbb2     bb1     bb2     vdd vss vboost_inv wn=2u   wp=4u
xbb3     bb2     bb3     vdd vss vboost_inv wn=4u   wp=8u
xbb4     bb3     bb4     vdd vss vboost_inv wn=18u  wp=36u  ng=4
xbb5     bb4     bb5     vdd vss vboost_inv wn=36u  wp=96u  ng=12
xbb6     bb5     bb      vdd vss vboost_inv wn=120u wp=240u ng=30
xbab     ba      bab     vdd vss vboost_inv wn=4u   wp=8u
xbbb     bb      bbb     vdd vss vboost_inv wn=4u   wp=8u

* charge-switch gates, swinging from ground to vbst
* A charge switch turns on only once its own bottom plate is low, so its
* gate is never at ground while the top plate is above vdd. It turns off
* from the undelayed phase, ahead of the transfer switch and the plate.
* The cascodes on vmid keep every drain-source voltage under vbst - vmid.
* The resistors set the idle state as for the transfer-switch gates.
xea      pha     ead     vdd vss vboost_inv wn=12u wp=24u ng=3
xeb      phb     ebd     vdd vss vboost_inv wn=12u wp=24u ng=3
xcea     ea      ead     cap_cmim w=22u l=22u                          ; 0.73 pF
xceb     eb      ebd     cap_cmim w=22u l=22u                          ; matches xcea
xrea     ea      ead     vss  rppd w=0.5u l=192u                       ; 100 kohm, 73 ns with xcea
xreb     eb      ebd     vss  rppd w=0.5u l=192u                       ; matches xrea
xlea     ea      eb      vbst    vbst    sg13_lv_pmos w=3u   l=0.13u    ; restores the high level
xleb     eb      ea      vbst    vbst    sg13_lv_pmos w=3u   l=0.13u    ; matches xlea
xhpa     hpa     ea      vbst    vbst    sg13_lv_pmos w=72u  l=0.13u ng=12 ; lifts the xsca gate ahead of the plate
xhqa     ha      vmid    hpa     vbst    sg13_lv_pmos w=72u  l=0.13u ng=12 ; cascode, same size
xhca     ha      vdd     hca     vss     sg13_lv_nmos w=36u  l=0.13u ng=6 ; cascode
xhda     hca     bab     hda     vss     sg13_lv_nmos w=36u  l=0.13u ng=6 ; plate-low interlock
xhea     hda     phb     vss     vss     sg13_lv_nmos w=36u  l=0.13u ng=6 ; phase
xhpb     hpb     eb      vbst    vbst    sg13_lv_pmos w=72u  l=0.13u ng=12 ; matches xhpa
xhqb     hb      vmid    hpb     vbst    sg13_lv_pmos w=72u  l=0.13u ng=12 ; matches xhqa
xhcb     hb      vdd     hcb     vss     sg13_lv_nmos w=36u  l=0.13u ng=6 ; matches xhca
xhdb     hcb     bbb     hdb     vss     sg13_lv_nmos w=36u  l=0.13u ng=6 ; matches xhda
xheb     hdb     pha     vss     vss     sg13_lv_nmos w=36u  l=0.13u ng=6 ; matches xhea

* flying capacitors and switches
* The charge-switch wells follow the top plates, which forward-biases
* them while the plate is below vdd and speeds the recharge at ss_hot.
xcfa     ta      ba      cap_cmim w=75u l=75u                          ; 8.4 pF, 6 mA at ss_hot
xcfb     tb      bb      cap_cmim w=75u l=75u                          ; matches xcfa
xsta     vbst    ga      ta      vbst    sg13_lv_pmos w=240u l=0.13u ng=48 ; 10 ohm transfer
xstb     vbst    gb      tb      vbst    sg13_lv_pmos w=240u l=0.13u ng=48 ; matches xsta
xsca     ta      ha      vdd     ta      sg13_lv_pmos w=150u l=0.13u ng=30 ; 17 ohm recharge
xscb     tb      hb      vdd     tb      sg13_lv_pmos w=150u l=0.13u ng=30 ; matches xsca

* level shift, vbst - 0.78 V
* The tap sits one PMOS source-gate voltage and one resistor drop below
* vbst, with the current set by xrlb from the tap (near vmid) to ground.
* The current scales with VDD and against the rppd corner, which lifts the
* drop at ff and lowers it at ss, and that cancels the threshold shift of
* xmls to within 15 mV over the corners. xrls puts the DC threshold within
* 8 mV of the target. It balances two errors of opposite sign. Under the
* zero-gate load vbst runs under the threshold, most at ff_cold, where vmid
* sags as the stages start and the shift passes a vmid error on with a gain
* of about 1.2. Idle, each burst lifts vbst about 25 mV over it, most at
* ss_cold.
* The capacitors repeat the small-signal ratio of the shift, so the tap
* follows vbst at once and holds still against the preamplifier kickback.
xmls     lsd     lsd     vbst    vbst    sg13_lv_pmos w=8u   l=2u       ; long, 0.65 V Vsg at 15 uA
xrls     lsd     tap     vss  rppd w=0.5u l=18u                        ; 9.4 kohm, sets the threshold
xrlb     tap     vss     vss  rppd w=0.5u l=80u                        ; 42 kohm, 15 uA at tt
xcls     vbst    tap     cap_cmim w=26.8u l=26.8u                      ; 1.08 pF
xclb     tap     vss     cap_cmim w=16.3u l=16.3u                      ; 0.4 pF, 0.71 ratio with xcls

* bleed while above target
* The pump only adds charge, so vbst above its target (after a vmid
* overshoot or a load step) is brought down by a small sink that the
* same comparator decision enables.
xblen    q       hold    blen    vdd vss vboost_nor2
xrbl     vbst    blr     vss  rppd w=0.5u l=18u                        ; 9 kohm, 150 uA at tt, takes the drop
xblc     blr     vdd     blc     vss     sg13_lv_nmos w=2u   l=0.13u    ; cascode while off
xbls     blc     blen    vss     vss     sg13_lv_nmos w=2u   l=0.13u    ; switch

* precharge and reservoir
* Two to four transfers land before the comparator sees the first, so the
* reservoir is sized to keep such a burst near 30 mV.
xmpre    vdd     vdd     vbst    vss     sg13_lv_nmos w=2u   l=0.13u    ; vbst near vdd - Vth before start
xcres1   vbst    vss     cap_cmim w=182.6u l=182.6u                    ; 50 pF each, 800 pF in all
xcres2   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres3   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres4   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres5   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres6   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres7   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres8   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres9   vbst    vss     cap_cmim w=182.6u l=182.6u
xcres10  vbst    vss     cap_cmim w=182.6u l=182.6u
xcres11  vbst    vss     cap_cmim w=182.6u l=182.6u
xcres12  vbst    vss     cap_cmim w=182.6u l=182.6u
xcres13  vbst    vss     cap_cmim w=182.6u l=182.6u
xcres14  vbst    vss     cap_cmim w=182.6u l=182.6u
xcres15  vbst    vss     cap_cmim w=182.6u l=182.6u
xcres16  vbst    vss     cap_cmim w=182.6u l=182.6u

* wire estimates
cwta     ta      vss     60f
cwtb     tb      vss     60f
cwba     ba      vss     60f
cwbb     bb      vss     60f
cwga     ga      vss     15f
cwgb     gb      vss     15f
cwha     ha      vss     15f
cwhb     hb      vss     15f
cwtap    tap     vss     5f
cwck     ck      vss     5f
cwpclk   pclk    vss     10f

.ends vboost
