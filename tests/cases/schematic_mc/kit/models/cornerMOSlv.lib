* cornerMOSlv.lib  Stand-in of the kit file for the record tests
.lib mos_tt_mismatch
.param mismatch = 1
.endl mos_tt_mismatch
