* ----------------------------------------------------------------------------
* halt.sp  supply current after the phases stop with en high
* ----------------------------------------------------------------------------

* Twelve periods run, then every phase rests low with en still high, so each
* branch holds its drains at 0 and VDD across its series capacitors.
.param freq   = 2.44e9
.param band   = 0
.param theta  = 0
.param en_at  = 0.5n
.param cycles = 12
.include bench/drive.inc

.tran 2p 45n 0 20p

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vdd_pa) i(vdd_mid)
run
wrdata halt.dat i(vdd) i(vdd_pa) i(vdd_mid)
.endc

.end
