# ----------------------------------------------------------------------
# cells_nokit.toml  A kit that is not installed
# ----------------------------------------------------------------------

kit = "nokit"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.5
mirror_l  = 1.0
cascode_w = 0.5
cascode_l = 0.5

[switch]
device = "sg13_lv_pmos"
w      = 0.5
l      = 0.13
