# ----------------------------------------------------------------------
# stepsine_garbled.toml  Specification cut off inside a table header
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

[bud