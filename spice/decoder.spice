* ----------------------------------------------------------------------------
* decoder.spice  three-level break-before-make decoder
* ----------------------------------------------------------------------------

.subckt decoder ph1 ph2 en up_a dn_a up_b dn_b zero vdd vss
.ends decoder
