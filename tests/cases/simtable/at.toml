# ----------------------------------------------------------------------------
# at.toml  small configuration with a row over two pin drives
# ----------------------------------------------------------------------------

include = "case.toml"

[[spec]]
name   = "pins_nf_high"
figure = "rf.nf_high_max_db"
max    = 5.5
unit   = "dB"
at     = {rpin = [30, 100]}
