* ----------------------------------------------------------------------------
* vboost.spice  regulated zero-switch gate supply
* ----------------------------------------------------------------------------

.subckt vboost clk mid_en vbst vmid vdd vss
.ends vboost
