* ----------------------------------------------------------------------------
* bank.spice  switched secondary tuning bank
* ----------------------------------------------------------------------------

.subckt bank top band vdd vss
.ends bank
