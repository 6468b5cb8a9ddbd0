* ----------------------------------------------------------------------------
* drive.inc  supplies, phases and controls of the whole-circuit benches
* ----------------------------------------------------------------------------
* The deck sets freq, theta (outphasing angle, deg), band (0 or 1), en_at and
* cycles (phase periods before the phases stop).

.param period = {1/freq}
.param edge   = 30p
.param width  = {period/2 - edge}
.param lead   = {90 - theta/2}
.param lag    = {90 + theta/2}

* ---------------------------------------------------------------- supplies
vdd      vdd      0  {vdd}
vdd_pa   vdd_pa   0  {vdd}
vdd_mid  vdd_mid  0  {vdd}

* ---------------------------------------------------------------- phases through 50 ohm
* Branch A leads by theta/2 and branch B lags by theta/2. ph2 lags ph1 by 60 deg.
vph1a  ph1a_s  0  pulse(0 {vdd} {period*lead/360}      {edge} {edge} {width} {period} {cycles})
vph2a  ph2a_s  0  pulse(0 {vdd} {period*(lead+60)/360} {edge} {edge} {width} {period} {cycles})
vph1b  ph1b_s  0  pulse(0 {vdd} {period*lag/360}       {edge} {edge} {width} {period} {cycles})
vph2b  ph2b_s  0  pulse(0 {vdd} {period*(lag+60)/360}  {edge} {edge} {width} {period} {cycles})
rph1a  ph1a_s  ph1a  50
rph2a  ph2a_s  ph2a  50
rph1b  ph1b_s  ph1b  50
rph2b  ph2b_s  ph2b  50

* ---------------------------------------------------------------- controls through 1 kohm
vmid_en  mid_en_s  0  {vdd}
ven      en_s      0  pwl(0 0 {en_at} 0 {en_at+100p} {vdd})
vband    band_s    0  {band*vdd}
rmid_en  mid_en_s  mid_en  1k
ren      en_s      en      1k
rband    band_s    band    1k

* ---------------------------------------------------------------- circuit and load
xdut  ph1a ph2a ph1b ph2b en mid_en band rfout vdd vdd_pa vdd_mid 0  skyvane fband={freq}
rload rfout 0 50

* mid_en is high from the start and both rails start settled, because their
* start-up takes far longer than these runs. The startup bench shows it.
.ic v(xdut.vmid)={vdd/2} v(xdut.vbst)={vdd/2+0.78}

.include spice/branch.spice
.include spice/skyvane.spice
