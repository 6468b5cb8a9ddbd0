* ----------------------------------------------------------------------------
* combiner_ac.sp  output network alone, drain load and efficiency
* ----------------------------------------------------------------------------

* Each range has its own copy of the network, because fband sets the winding
* resistance and band fixes the bank. Ideal sources of equal phase stand in
* for the stages here, since the deck holds no active block. The drain load
* is taken over the primary current, so it leaves out the drain capacitance.

.param rswitch = 30
.param cdrain  = 0.8p

* ---------------------------------------------------------------- supplies
vdd      vdd      0        {vdd}
vbandhi  band_hi  0        {vdd}

* ---------------------------------------------------------------- 2.44 GHz range, bank off
va1_bt   sa1_bt   0        dc {vdd/2} ac 0.5
va2_bt   sa2_bt   0        dc {vdd/2} ac 0.5 180
vb1_bt   sb1_bt   0        dc {vdd/2} ac 0.5
vb2_bt   sb2_bt   0        dc {vdd/2} ac 0.5 180
ra1_bt   sa1_bt   a1_bt    {rswitch/2}
ra2_bt   sa2_bt   a2_bt    {rswitch/2}
rb1_bt   sb1_bt   b1_bt    {rswitch/2}
rb2_bt   sb2_bt   b2_bt    {rswitch/2}
cda1_bt  a1_bt    0        {cdrain}
cda2_bt  a2_bt    0        {cdrain}
cdb1_bt  b1_bt    0        {cdrain}
cdb2_bt  b2_bt    0        {cdrain}

xcomb_bt a1_bt a2_bt b1_bt b2_bt out_bt 0    combiner fband=2.44e9
xbank_bt out_bt   0        vdd      0        bank
cwout_bt out_bt   0        30f
rload_bt out_bt   0        50

* ---------------------------------------------------------------- 1.89 GHz range, bank on
va1_de   sa1_de   0        dc {vdd/2} ac 0.5
va2_de   sa2_de   0        dc {vdd/2} ac 0.5 180
vb1_de   sb1_de   0        dc {vdd/2} ac 0.5
vb2_de   sb2_de   0        dc {vdd/2} ac 0.5 180
ra1_de   sa1_de   a1_de    {rswitch/2}
ra2_de   sa2_de   a2_de    {rswitch/2}
rb1_de   sb1_de   b1_de    {rswitch/2}
rb2_de   sb2_de   b2_de    {rswitch/2}
cda1_de  a1_de    0        {cdrain}
cda2_de  a2_de    0        {cdrain}
cdb1_de  b1_de    0        {cdrain}
cdb2_de  b2_de    0        {cdrain}

xcomb_de a1_de a2_de b1_de b2_de out_de 0    combiner fband=1.89e9
xbank_de out_de   band_hi  vdd      0        bank
cwout_de out_de   0        30f
rload_de out_de   0        50

.control
set width = 160

* ---------------------------------------------------------------- 2.44 GHz range
ac lin 9 2.402e9 2.48e9
let za    = (v(a1_bt) - v(a2_bt))/i(l.xcomb_bt.lpa)
let zb    = (v(b1_bt) - v(b2_bt))/i(l.xcomb_bt.lpb)
let pa    = 0.5*mag(i(l.xcomb_bt.lpa))^2*real(za)
let pb    = 0.5*mag(i(l.xcomb_bt.lpb))^2*real(zb)
let pload = 0.5*mag(v(out_bt))^2/50
let a_ohm = mag(za)
let a_deg = 180/pi*cph(za)
let b_ohm = mag(zb)
let b_deg = 180/pi*cph(zb)
let combiner_pct = 100*pload/(pa + pb)
print frequency a_ohm a_deg b_ohm b_deg combiner_pct

let bt_load_min_ohm = min(vecmin(a_ohm), vecmin(b_ohm))
let bt_load_max_ohm = max(vecmax(a_ohm), vecmax(b_ohm))
let bt_load_min_deg = min(vecmin(a_deg), vecmin(b_deg))
let bt_load_max_deg = max(vecmax(a_deg), vecmax(b_deg))
let bt_combiner_pct = vecmin(combiner_pct)
print bt_load_min_ohm bt_load_max_ohm bt_load_min_deg bt_load_max_deg bt_combiner_pct

* ---------------------------------------------------------------- 1.89 GHz range
ac lin 9 1.881e9 1.897e9
let za    = (v(a1_de) - v(a2_de))/i(l.xcomb_de.lpa)
let zb    = (v(b1_de) - v(b2_de))/i(l.xcomb_de.lpb)
let pa    = 0.5*mag(i(l.xcomb_de.lpa))^2*real(za)
let pb    = 0.5*mag(i(l.xcomb_de.lpb))^2*real(zb)
let pload = 0.5*mag(v(out_de))^2/50
let a_ohm = mag(za)
let a_deg = 180/pi*cph(za)
let b_ohm = mag(zb)
let b_deg = 180/pi*cph(zb)
let combiner_pct = 100*pload/(pa + pb)
print frequency a_ohm a_deg b_ohm b_deg combiner_pct

let dect_load_min_ohm = min(vecmin(a_ohm), vecmin(b_ohm))
let dect_load_max_ohm = max(vecmax(a_ohm), vecmax(b_ohm))
let dect_load_min_deg = min(vecmin(a_deg), vecmin(b_deg))
let dect_load_max_deg = max(vecmax(a_deg), vecmax(b_deg))
let dect_combiner_pct = vecmin(combiner_pct)
print dect_load_min_ohm dect_load_max_ohm dect_load_min_deg dect_load_max_deg dect_combiner_pct
.endc

.end
