* ============================================================================
* corner_ff.inc
* Corner ff, 1.32 V, -40 degC
* ============================================================================

.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd = 1.32
