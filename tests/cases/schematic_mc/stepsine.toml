# ----------------------------------------------------------------------
# stepsine.toml  Sign-off configuration of the record tests
# ----------------------------------------------------------------------

include = "signoff/stepsine.limits.toml"

[spice]
options = "trtol=1"

[[bench]]
name = "tran"
deck = "benches/tran.sp"
post = "python3 -m eisdrive.measurement.bench tran"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"
post = "python3 -m eisdrive.measurement.bench psrr"

[[bench]]
name = "period"
deck = "benches/period.sp"
