include = ["signoff/ikadem.limits.toml"]
name = "ikadem"

[[bench]]
name = "sampler_ac"
deck = "benches/sampler_ac.sp"

[[bench]]
name = "channel_trim"
deck = "benches/channel_trim.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL simulation"

[[cell]]
name = "sampler_array"
layout = "build/layout/sampler_array.gds"

[[spec]]
name = "tracking"
figure = "model.tracking_ppm"
min = 300
corners = ["slow"]
reason = "a row at one corner"
unit = "ppm"
about = "frequency offset held after lock"
