lastdrv: last drivers and switches of both stages, chains fed from sources
* ----------------------------------------------------------------------------
* lastdrv.sp  zero-state timing of the stage over the corners
* ----------------------------------------------------------------------------

* The four chains of each stage are fed from sources through 50 ohm with
* 30 ps edges, so the splitter takes no part. vbst and vmid come from
* sources at their targets, because the deck measures the timing of the
* last drivers and the drains and not the rails.
.param freq   = 2.44e9
.param period = {1/freq}
.param edge   = 30p
.param width  = {period/2 - edge}
.param lag    = {period/6}

* ---------------------------------------------------------------- supplies
vdd      vdd      0  {vdd}
vdd_pa   vdd_pa   0  {vdd}
vbst     vbst     0  {vdd/2+0.78}
vmid     vmid     0  {vdd/2}

* ---------------------------------------------------------------- phases through 50 ohm
vt1   t1_s  0  pulse(0 {vdd} 0.3n       {edge} {edge} {width} {period})
vt2   t2_s  0  pulse(0 {vdd} {0.3n+lag} {edge} {edge} {width} {period})
vc1   c1_s  0  pulse({vdd} 0 0.3n       {edge} {edge} {width} {period})
vc2   c2_s  0  pulse({vdd} 0 {0.3n+lag} {edge} {edge} {width} {period})
rt1   t1_s  t1_in  50
rt2   t2_s  t2_in  50
rc1   c1_s  c1_in  50
rc2   c2_s  c2_in  50

* ---------------------------------------------------------------- chains and stages
xpt1a  t1_in  t1a  vdd 0  predrv
xpt2a  t2_in  t2a  vdd 0  predrv
xpc1a  c1_in  c1a  vdd 0  predrv
xpc2a  c2_in  c2a  vdd 0  predrv
xpt1b  t1_in  t1b  vdd 0  predrv
xpt2b  t2_in  t2b  vdd 0  predrv
xpc1b  c1_in  c1b  vdd 0  predrv
xpc2b  c2_in  c2b  vdd 0  predrv
xsta   t1a t2a c1a c2a a1 a2 vmid vbst vdd_pa vdd 0  stage
xstb   t1b t2b c1b c2b b1 b2 vmid vbst vdd_pa vdd 0  stage

* ---------------------------------------------------------------- output network
xcomb  a1 a2 b1 b2 rfout 0  combiner fband={freq}
xbank  rfout 0 vdd 0        bank
rload  rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(a1) v(a2) v(t1a) v(t2a) v(xsta.g_za) v(xsta.g_zb) v(xsta.g_up_a) v(xsta.g_dn_b)
tran 1p 8n 0 2p
wrdata lastdrv.dat v(a1) v(a2) v(t1a) v(t2a) v(xsta.g_za) v(xsta.g_zb) v(xsta.g_up_a) v(xsta.g_dn_b)
.endc

.end
