* ----------------------------------------------------------------------------
* peak_bt.sp  whole circuit at peak output, 2.44 GHz range
* ----------------------------------------------------------------------------

.param freq = 2.44e9
.param band = 0
.include bench/peak.inc
.end
