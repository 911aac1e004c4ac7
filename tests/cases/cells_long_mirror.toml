# ----------------------------------------------------------------------
# cells_long_mirror.toml  Mirror 5 nm above the longest length
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.5
mirror_l  = 10.005
cascode_w = 0.5
cascode_l = 0.5

[switch]
device = "sg13_lv_pmos"
w      = 0.5
l      = 0.13
