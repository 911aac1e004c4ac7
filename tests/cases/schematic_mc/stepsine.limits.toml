# ----------------------------------------------------------------------
# stepsine.limits.toml  Rows of the record tests, three samples each
# ----------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name    = "amplitude"
figure  = "tran.amp_ua"
min     = 18
max     = 22
unit    = "uA"

[[spec]]
name    = "amplitude_mc"
figure  = "tran.amp_ua"
min     = 18
max     = 22
unit    = "uA"
samples = 3

[[spec]]
name    = "hd29_100k_mc"
figure  = "tran.hd29_dbc"
max     = -40
unit    = "dBc"
samples = 3

[[spec]]
name    = "supply_to_output_mc"
figure  = "psrr.gy_uav"
max     = 4
unit    = "uA/V"
samples = 3

[[spec]]
name    = "glitch_mc"
figure  = "tran.glitch_fc"
max     = 20
unit    = "fC"
samples = 3

[[spec]]
name    = "supply_current_mc"
figure  = "tran.isup_ua"
max     = 60
unit    = "uA"
samples = 3
