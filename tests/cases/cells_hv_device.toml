# ----------------------------------------------------------------------
# cells_hv_device.toml  A 3.3 V device in place of the 1.2 V one
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_hv_pmos"
mirror_w  = 0.5
mirror_l  = 1.0
cascode_w = 0.5
cascode_l = 0.5

[switch]
device = "sg13_lv_pmos"
w      = 0.5
l      = 0.13
