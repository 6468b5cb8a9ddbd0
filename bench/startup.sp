startup: internal rails from mid_en with the phases running
* ----------------------------------------------------------------------------
* startup.sp  mid-rail buffer and gate supply start-up
* ----------------------------------------------------------------------------

.param fclk = 2.44g
.param tper = {1/fclk}

* ---------------------------------------------------------------- supplies
vdd      vdd      0        {vdd}
vmidsup  vdd_mid  0        {vdd}

* ---------------------------------------------------------------- ph1a clock
vph      ph_src   0        pulse(0 {vdd} 0 30p 30p {tper/2-30p} {tper})
rph      ph_src   ph1a     50
xinbuf   ph1a     clk      vdd      0        inbuf

* ---------------------------------------------------------------- enable
ven      en_src   0        pulse(0 {vdd} 5n 100p 100p 10u 20u)
ren      en_src   mid_en   1k

* ---------------------------------------------------------------- rails
xmid     mid_en   vmid     vdd_mid  0        midbuf
xbst     clk      mid_en   vbst     vmid     vdd      0        vboost

* The run ends at 400 ns. The slowest settling is that of vmid at the ss
* corners, about 300 ns from mid_en, where the buffer overshoots by 20 to
* 27 mV and vbst follows it up and back down.
* The rails are judged to 1% and 2%, far coarser than the 1e-4 relative
* tolerance that the drive benches need, so this run relaxes it to the
* simulator default. That halves its CPU time, and the figures moved
* by at most 0.1 ns and 0.1 mV at tt and 6.4 ns and 1.0 mV at ss_cold.
.option reltol=1e-3
.control
save v(mid_en) v(vmid) v(vbst)
tran 50p 400n
meas tran vmid_end_v avg v(vmid) from=350n to=400n
meas tran vbst_end_v avg v(vbst) from=350n to=400n
meas tran vbst_peak_v max v(vbst)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(mid_en) v(vmid) v(vbst)
.endc

.end
