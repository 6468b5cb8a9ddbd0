* ----------------------------------------------------------------------------
* branch.spice  one branch of the drive path
* ----------------------------------------------------------------------------

.subckt branch ph1 ph2 en out_a out_b vmid vbst vdd_pa vdd vss

* ---------------------------------------------------------------- input buffers
xin1     ph1       ph1_buf   vdd  vss                        inbuf
xin2     ph2       ph2_buf   vdd  vss                        inbuf

* ---------------------------------------------------------------- decoder
xdec     ph1_buf   ph2_buf   en   cmd_t1  cmd_t2  cmd_c1  cmd_c2  vdd  vss  decoder

* ---------------------------------------------------------------- chains
xpt1     cmd_t1    t1        vdd  vss                        predrv
xpt2     cmd_t2    t2        vdd  vss                        predrv
xpc1     cmd_c1    c1        vdd  vss                        predrv
xpc2     cmd_c2    c2        vdd  vss                        predrv

* ---------------------------------------------------------------- stage
xstage   t1  t2  c1  c2  out_a  out_b  vmid  vbst  vdd_pa  vdd  vss   stage

.ends branch
