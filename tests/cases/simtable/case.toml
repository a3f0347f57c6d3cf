# ----------------------------------------------------------------------------
# case.toml  small configuration for the simtable cases
# ----------------------------------------------------------------------------

include = "case.limits.toml"

[[bench]]
name    = "rf"
command = "python3 benches/rf.py"
cell    = "duet_core"

[[bench]]
name = "compression"
deck = "benches/compression.sp"

[[spec]]
name    = "trim_low_x_ss_cap_bcs"
figure  = "rf.trim_err_low_pct"
max     = 2
unit    = "%"
samples = 10
corners = ["x_ss_cap_bcs"]

[[spec]]
name    = "compression_step"
figure  = "compression.p1db_step_db"
min     = 6
unit    = "dB"
corners = ["tt"]
