* ----------------------------------------------------------------------------
* branch.spice  one branch of the drive path
* ----------------------------------------------------------------------------

.subckt branch ph1 ph2 en out_a out_b vmid vbst vdd_pa vdd vss

* ---------------------------------------------------------------- input buffers
xin1     ph1       ph1_buf   vdd  vss                        inbuf
xin2     ph2       ph2_buf   vdd  vss                        inbuf

* ---------------------------------------------------------------- decoder
xdec     ph1_buf   ph2_buf   en   cmd_up_a  cmd_dn_a  cmd_up_b  cmd_dn_b  vdd  vss  decoder

* ---------------------------------------------------------------- chains
xpup_a   cmd_up_a  up_a      vdd  vss                        predrv
xpdn_a   cmd_dn_a  dn_a      vdd  vss                        predrv
xpup_b   cmd_up_b  up_b      vdd  vss                        predrv
xpdn_b   cmd_dn_b  dn_b      vdd  vss                        predrv

* ---------------------------------------------------------------- stage
xstage   up_a  dn_a  up_b  dn_b  out_a  out_b  vmid  vbst  vdd_pa  vdd  vss   stage

.ends branch
