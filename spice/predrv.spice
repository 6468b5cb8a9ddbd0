* ----------------------------------------------------------------------------
* predrv.spice  tapered inverter chain
* ----------------------------------------------------------------------------

.subckt predrv in out vdd vss
xm1n   mid    in     vss    vss    sg13_lv_nmos w=8u  l=0.13u ng=1            ; decoder output sees about 45 fF
xm1p   mid    in     vdd    vdd    sg13_lv_pmos w=24u l=0.13u ng=2
xm2n   out    mid    vss    vss    sg13_lv_nmos w=28u l=0.13u ng=3            ; taper 3.5 into a stage input of about 200 fF
xm2p   out    mid    vdd    vdd    sg13_lv_pmos w=84u l=0.13u ng=8            ; 3x NMOS so the 150 ps commands keep their width
.ends predrv
