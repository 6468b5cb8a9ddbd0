* ----------------------------------------------------------------------------
* func.sp  outphasing amplitude law, whole circuit, 2.44 GHz
* ----------------------------------------------------------------------------

.param freq   = 2.44e9
.param band   = 0
.param theta  = 0
.param en_at  = 0.5n
.param cycles = 1e9
.include bench/drive.inc

.tran 1p 11n 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
run
wrdata func_0.dat v(rfout)

alterparam theta=60
reset
run
wrdata func_60.dat v(rfout)

alterparam theta=120
reset
run
wrdata func_120.dat v(rfout)

alterparam theta=150
reset
run
wrdata func_150.dat v(rfout)
.endc

.end
