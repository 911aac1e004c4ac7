# ----------------------------------------------------------------------
# cells_least.toml  Least drawable sizes of the central cells
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.3
mirror_l  = 0.13
cascode_w = 0.3
cascode_l = 0.13

[switch]
device = "sg13_lv_pmos"
w      = 0.3
l      = 0.13
