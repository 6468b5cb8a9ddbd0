midbuf_loop: mid-rail buffer loop gain broken at its output
* ----------------------------------------------------------------------------
* midbuf_loop.sp  mid-rail buffer loop gain and phase margin
* ----------------------------------------------------------------------------

* The follower sources of midbuf_core are split from vmid, which carries
* the reservoir, the error amplifier input and the two stages. Tian's
* method (a series voltage probe and a shunt current probe at the same
* break) gives the return ratio without disturbing the operating point.

* ---------------------------------------------------------------- supplies
vdd      vdd      0        {vdd}
vmidsup  vdd_mid  0        {vdd}
vbst     vbst     0        {vdd/2+0.78}

* ---------------------------------------------------------------- loop under test
xcore    vdd      drive    vmid     vdd_mid  0        midbuf_core
vprobe   vmid     drive    dc 0 ac 1
iprobe   0        drive    dc 0 ac 0

* stages held in the zero state (every command low), keepers tied to vmid
xsta     0 0 0 0 outa_a   outb_a   vmid     vbst     vdd      vdd      0        stage
xstb     0 0 0 0 outa_b   outb_b   vmid     vbst     vdd      vdd      0        stage

* ---------------------------------------------------------------- closed loop
* The complete cell under the same load gives the closed-loop offset. It
* is also what brings midbuf_core into the netlist, because sign-off adds
* only the cells that a deck instantiates by name.
xbuf     vdd      vmid_cl  vdd_mid  0        midbuf
xstc     0 0 0 0 outa_c   outb_c   vmid_cl  vbst     vdd      vdd      0        stage
xstd     0 0 0 0 outa_d   outb_d   vmid_cl  vbst     vdd      vdd      0        stage

.control
op
let vmid_err_mv = 1000*(v(vmid_cl) - v(vdd)/2)
print vmid_err_mv

* voltage probe
ac dec 40 1k 1g
let vfwd = v(vmid)
let vret = v(drive)

* current probe
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac1.vret/ac1.vfwd
let iload = -i(vprobe)
let ti = -(iload - 1)/iload
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
let loop_gain_db = db(tloop[0])
print loop_gain_db
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_ugf find tphase at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz
print pm_deg
.endc

.end
