# ----------------------------------------------------------------------
# cells_off_grid.toml  Mirror length off the 5 nm grid
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.5
mirror_l  = 1.002
cascode_w = 0.5
cascode_l = 0.5

[switch]
device = "sg13_lv_pmos"
w      = 0.5
l      = 0.13
