[library]
cells = ["fvc", "opamp", "fvc_phases", "por", "tails"]

[[bench]]
name = "fvc_block"
deck = "benches/fvc_block.sp"

[[bench]]
name = "por_block"
deck = "benches/por_block.sp"

[[bench]]
name = "jitter"
deck = "benches/jitter.sp"

[[bench]]
name = "model"
cell = ["fvc", "opamp"]
command = "python3 model/bench.py"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[spec]]
name = "fvc_sum_low"
figure = "fvc_block.sum_min_mv"
min = -100
unit = "mV"

[[spec]]
name = "por_delay"
figure = "por_block.delay_us"
min = 1
unit = "us"

[[spec]]
name = "model"
figure = "model.error_pct"
max = 0.5
unit = "%"

[[spec]]
name = "jitter"
figure = "jitter.period_jitter_pct"
max = 0.1
unit = "%"
stretch = true
