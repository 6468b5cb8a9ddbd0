* ----------------------------------------------------------------------------
* stage.spice  differential three-level Class-D stage
* ----------------------------------------------------------------------------

.subckt stage up_a dn_a up_b dn_b zero out_a out_b vmid vbst vdd_pa vdd vss
.ends stage
