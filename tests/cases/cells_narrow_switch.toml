# ----------------------------------------------------------------------
# cells_narrow_switch.toml  Switch 5 nm below the least strip width
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.5
mirror_l  = 1.0
cascode_w = 0.5
cascode_l = 0.5

[switch]
device = "sg13_lv_pmos"
w      = 0.295
l      = 0.13
