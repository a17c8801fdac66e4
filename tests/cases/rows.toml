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

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
about = "routed logic: worst setup slack"

[[cell]]
name = "ring"
layout = "build/ring.gds"

[[bench]]
name = "pfd"
cell = ["pfd", "ring"]
