* ----------------------------------------------------------------------------
* peak_dect.sp  whole circuit at peak output, 1.89 GHz range
* ----------------------------------------------------------------------------

.param freq = 1.89e9
.param band = 1
.include bench/peak.inc
.end
