# ----------------------------------------------------------------------
# cells_other.toml  Other sizes, to follow the record
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.8
mirror_l  = 2.0
cascode_w = 0.8
cascode_l = 0.3

[switch]
device = "sg13_lv_pmos"
w      = 1.2
l      = 0.2
