# ----------------------------------------------------------------------
# cells_nmos_unit.toml  An NMOS where the unit needs a PMOS
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[unit]
device    = "sg13_lv_nmos"
mirror_w  = 0.5
mirror_l  = 1.0
cascode_w = 0.5
cascode_l = 0.5

[switch]
device = "sg13_lv_pmos"
w      = 0.5
l      = 0.13
