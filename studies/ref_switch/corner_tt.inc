* ============================================================================
* corner_tt.inc
* Corner tt, 1.20 V, 27 degC
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.20
