* ----------------------------------------------------------------------------
* inbuf.spice  phase input buffer
* ----------------------------------------------------------------------------

.subckt inbuf in out vdd vss
.ends inbuf
