# ----------------------------------------------------------------------------
# case.limits.toml  limits of the small configuration
# ----------------------------------------------------------------------------

[[bench]]
name = "function"
deck = "benches/function.sp"

[[spec]]
name   = "s11_low"
figure = "rf.s11_low_max_db"
max    = -8
unit   = "dB"

[[spec]]
name    = "trim_low"
figure  = "rf.trim_err_low_pct"
max     = 2
unit    = "%"
samples = 10
corners = ["tt", "ss_hot"]

[[spec]]
name   = "function"
figure = "function.gain_min_db"
min    = 10
unit   = "dB"

[[spec]]
name    = "nf_stretch"
figure  = "rf.nf_245_db"
max     = 4.0
unit    = "dB"
stretch = true
corners = ["tt"]
