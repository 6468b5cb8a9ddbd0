* ----------------------------------------------------------------------------
* predrv.spice  tapered inverter chain
* ----------------------------------------------------------------------------

.subckt predrv in out vdd vss
.ends predrv
