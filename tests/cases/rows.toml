include = "tests/cases/rows_limits.toml"

[[spec]]
name = "runts"
figure = "outbuf.runt_pulses"
max = 0
about = "runt pulses at the output"

[[spec]]
name = "spread"
figure = "pump.mismatch_pct"
min = -20
max = 20
unit = "%"
corners = ["typical"]
reason = "mismatch samples at typical"
about = "pump mismatch, 3sigma about the mean"
