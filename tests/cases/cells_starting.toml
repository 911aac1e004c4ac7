# ----------------------------------------------------------------------
# cells_starting.toml  The architecture's starting sizes of the central cells
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

# mirror over cascode, one strip
[unit]
device    = "sg13_lv_pmos"
mirror_w  = 0.5
mirror_l  = 1.0
cascode_w = 0.5
cascode_l = 0.5

# each of the two parallel switches, and the dummy
[switch]
device = "sg13_lv_pmos"
w      = 0.5
l      = 0.13
