* ----------------------------------------------------------------------------
* func.sp  outphasing amplitude law, whole circuit, 2.44 GHz
* ----------------------------------------------------------------------------

.param freq   = 2.44e9
.param band   = 0
.param theta  = 0
.param en_at  = 0.5n
.param cycles = 1e9
.include bench/drive.inc

* en rises at 0.5 ns and the output envelope is within 0.05 dB of its final
* value by 3 ns at every angle (tt and ss_cold), so each angle stops at 5.5 ns
* and the post script reads its last six periods. Runs of 11 ns read over
* 16 periods agree within 0.04 dB.
.tran 1p 5.5n 0 2p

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

alterparam theta=157
reset
run
wrdata func_157.dat v(rfout)
.endc

.end
