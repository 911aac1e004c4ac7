* ============================================================================
* corner_ss.inc
* Corner ss, 1.08 V, 85 degC
* ============================================================================

.lib cornerMOSlv.lib mos_ss
.temp 85
.param vdd = 1.08
