[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"
about = "open-loop gain at low frequency"

[[spec]]
name = "window"
figure = "pfd.window_ns"
min = 0.5
max = 1.5
unit = "ns"
about = "dead zone of the sampler | both signs"

[[spec]]
name = "offset"
figure = "ac.offset_mv"
max = 3
unit = "mV"
corners = ["typical"]
reason = "printed at typical alone"
about = "model: input offset"
