kind = "analog"
kit = "ihp-sg13g2"
name = "sampler_array"

[library]
cells = ["sampler_array"]

[[corner]]
name = "typical"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 95

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[bench]]
name = "sampler_track"
deck = "benches/sampler_track.sp"

[[spec]]
name = "track_bw"
figure = "sampler_track.bw_ghz"
min = 6.6
corners = ["slow"]
reason = "a case at one corner"
unit = "GHz"
about = "track bandwidth of one channel"
