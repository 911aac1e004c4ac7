# ----------------------------------------------------------------------
# characterisation_garbled.toml  Plan cut off inside a table header
# ----------------------------------------------------------------------
kit = "ihp-sg13g2"

# ---------------------------------------------------------------- corners
# Process section of cornerMOSlv.lib and temperature in degC. The first
# three are the signed-off corners, the others the crossings.

[corners]
tt      = {process = "tt", temp = 27}
ss      = {process = "ss", temp = 85}
ff      = {process = "ff", temp = -40}
sf      = {process = "sf", temp = 27}
fs      = {process = "fs", temp = 27}
ss_cold = {process = "ss", temp = -40}
ff_hot  = {process = "ff", temp = 85}
tt_hot  = {process = "tt", temp = 85}

# ---------------------------------------------------------------- tables
# One test transistor per length, at the finger width that every device of
# its type is drawn with. VSB, VGS and VDS are magnitudes, with the bulk
# reverse biased by VSB.

[tables]
devices = ["sg13_lv_nmos", "sg13_lv_pmos"]
widths  = [0.5, 0.3]
lengths = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 10.0]
vsb     = [0.0, 0.1, 0.2, 0.3, 0.45, 0.6]
vgs     = {start = 0.0, stop = 1.32, step = 0.02}
vds     = {start = 0.01, stop = 1.33, step = 0.03}

# ---------------------------------------------------------------- mismatch
# Pairs of square devices (W = L) biased in strong inversion.

[mism