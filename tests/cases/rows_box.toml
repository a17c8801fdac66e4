include = "tests/cases/rows_limits.toml"

[[spec]]
name = "area"
figure = "blk.area_um2"
max = 3000
unit = "um2"
about = "extracted layout: the block"

[[spec]]
name = "overlap"
figure = "pfd.overlap_ps"
max = 200
unit = "ps"
about = "transistors: width of the up and dn pulses"

[[cell]]
name = "ring"
layout = "build/ring.gds"

[[bench]]
name = "pfd"
cell = ["pfd", "ring"]
