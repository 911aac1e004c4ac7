# ----------------------------------------------------------------------
# cells_unequal_width.toml  Cascode wider than the mirror
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.5
mirror_l  = 1.0
cascode_w = 0.6
cascode_l = 0.5

[switch]
device = "sg13_lv_pmos"
w      = 0.5
l      = 0.13
