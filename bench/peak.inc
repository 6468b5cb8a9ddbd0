* ----------------------------------------------------------------------------
* peak.inc  run and record of the peak-output benches
* ----------------------------------------------------------------------------

.param theta  = 0
.param en_at  = 0.5n
.param cycles = 1e9
.include bench/drive.inc

.tran 1p 16n 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2) v(xdut.vbst) v(xdut.vmid)
+ v(xdut.xcomb.pa1) v(xdut.xcomb.pa2) v(xdut.xcomb.pb1) v(xdut.xcomb.pb2)
+ l.xdut.xcomb.lpa#branch l.xdut.xcomb.lpb#branch i(vdd) i(vdd_pa) i(vdd_mid)
run
wrdata peak.dat v(rfout) v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2) v(xdut.vbst) v(xdut.vmid)
+ v(xdut.xcomb.pa1) v(xdut.xcomb.pa2) v(xdut.xcomb.pb1) v(xdut.xcomb.pb2)
+ l.xdut.xcomb.lpa#branch l.xdut.xcomb.lpb#branch i(vdd) i(vdd_pa) i(vdd_mid)
.endc
