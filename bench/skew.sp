* ----------------------------------------------------------------------------
* skew.sp  branch-to-branch phase at 2.44 GHz, one mismatch sample
* ----------------------------------------------------------------------------

.param freq   = 2.44e9
.param band   = 0
.param theta  = 0
.param en_at  = 0.3n
.param cycles = 1e9
.include bench/drive.inc

.tran 1p 6n 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2)
run
wrdata skew.dat v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2)
.endc

.end
