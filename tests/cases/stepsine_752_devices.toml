# ----------------------------------------------------------------------
# stepsine_752_devices.toml  A device budget that leaves fewer than 32 units
# ----------------------------------------------------------------------
# Paths are relative to this file.
kit              = "ihp-sg13g2"
limits           = "../../signoff/stepsine.limits.toml"
characterisation = "../../designs/characterisation.toml"

# ---------------------------------------------------------------- signal
# The amplitude is centred at tt in the window of the named row.

[signal]
frequency_khz = 100
steps         = 32
amplitude_row = "amplitude"
amplitude_ua  = 20.0

[load]
resistance_kohm = 10.0
mid_supply      = 0.5

# ---------------------------------------------------------------- bias
# IREF comes from outside the cell; the reference diode current is the
# first value tried. Every NMOS mirror finger carries the same current, and
# each cascode-gate bias branch draws its own small current.

[bias]
iref_ua         = 2.0
reference_ua    = 24.0
decoupling_pf   = 2.0
nmos_finger_ua  = 0.25
cascode_bias_ua = 1.0

# ---------------------------------------------------------------- budgets
# Shares of the binding rows that the sizing works to, and the device
# budget that bounds the unit count. Distortion shares are HD2..HD9, and the
# amplitude share is three sigma of the bias chain's mismatch at tt.

[budget]
devices                   = 752
hd29_row                  = "hd29_100k"
hd29_mismatch_dbc         = -48.0
hd29_output_dbc           = -55.0
hd29_rounding_dbc         = -53.0
hd29_coupling_dbc         = -52.0
glitch_row                = "glitch"
glitch_schematic_fc       = 14.0
supply_to_output_row      = "supply_to_output"
supply_to_output_uav      = 2.0
supply_current_row        = "supply_current"
supply_current_ua         = 49.0
amplitude_mismatch_pct    = 6.0
area_row                  = "area"
area_um2                  = 16000.0
switch_drop_mv            = 20.0
headroom_mv               = 40.0

# ---------------------------------------------------------------- logic
# Gates of the sequencer (VDDD) and the branch drivers (VDD) in um. The
# driver's delay inverter is longer, so that NC follows C. The supply
# current of both is an estimate until the benches measure it.

[logic]
nmos_w       = 0.5
pmos_w       = 1.0
length       = 0.13
delay_length = 1.0
current_ua   = 2.0
