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
set vectors = ( v(rfout) v(xdut.vbst) i(vdd) i(vdd_pa) i(vdd_mid) v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2)
+ v(xdut.xcomb.pa1) v(xdut.xcomb.pa2) l.xdut.xcomb.lpa#branch v(xdut.xcomb.pb1) v(xdut.xcomb.pb2)
+ l.xdut.xcomb.lpb#branch v(xdut.xa.xstage.g_dn_a) v(xdut.xa.xstage.g_dn_b)
+ v(xdut.xa.xstage.g_up_a) v(xdut.xa.xstage.g_up_b) v(xdut.xa.xstage.g_za) v(xdut.xa.xstage.g_zb)
+ v(xdut.xb.xstage.g_dn_a) v(xdut.xb.xstage.g_dn_b) v(xdut.xb.xstage.g_up_a)
+ v(xdut.xb.xstage.g_up_b) v(xdut.xb.xstage.g_za) v(xdut.xb.xstage.g_zb) v(vdd) v(xdut.vmid)
+ v(xdut.xa.c1) v(xdut.xa.c2) v(xdut.xa.t1) v(xdut.xa.t2) v(xdut.xa.xstage.kmid_a)
+ v(xdut.xa.xstage.kmid_b) v(xdut.xa.xstage.za_m1) v(xdut.xa.xstage.za_m2) v(xdut.xa.xstage.zb_m1)
+ v(xdut.xa.xstage.zb_m2) v(xdut.xa.xstage.zmid) v(xdut.xb.c1) v(xdut.xb.c2) v(xdut.xb.t1)
+ v(xdut.xb.t2) v(xdut.xb.xstage.kmid_a) v(xdut.xb.xstage.kmid_b) v(xdut.xb.xstage.za_m1)
+ v(xdut.xb.xstage.za_m2) v(xdut.xb.xstage.zb_m1) v(xdut.xb.xstage.zb_m2) v(xdut.xb.xstage.zmid)
+ v(xdut.xbank.d1) v(xdut.xbank.d2) v(xdut.xbank.g1) v(xdut.xbank.g2) v(xdut.xboost.blc)
+ v(xdut.xboost.blr) v(xdut.xboost.ea) v(xdut.xboost.eb) v(xdut.xboost.ga) v(xdut.xboost.gb)
+ v(xdut.xboost.ha) v(xdut.xboost.hb) v(xdut.xboost.hca) v(xdut.xboost.hcb) v(xdut.xboost.hpa)
+ v(xdut.xboost.hpb) v(xdut.xboost.lsd) v(xdut.xboost.ta) v(xdut.xboost.tb) )
save $vectors
run
wrdata peak.dat $vectors
.endc
