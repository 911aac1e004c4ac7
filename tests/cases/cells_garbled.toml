# ----------------------------------------------------------------------
# cells_garbled.toml  Record cut off inside a table header
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.5
mirror_l  = 1.0
cascode_w = 0.5
cascode_l = 0.5
[switc
