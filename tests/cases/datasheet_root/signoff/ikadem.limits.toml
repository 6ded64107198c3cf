kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.20
temp = 27
params = {iref = 50e-6}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 95
params = {iref = 45e-6}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
params = {iref = 55e-6}

[[spec]]
name = "bw"
figure = "sampler_ac.bw_ghz"
min = 6.4
at = {temp = [-40, 95]}
unit = "GHz"
about = "sample-mode bandwidth"

[[spec]]
name = "offset"
figure = "channel_trim.offset_mv"
max = 10
samples = 2
corners = ["typical", "slow", "fast"]
unit = "mV"
about = "offset after trim"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 20
unit = "us"
about = "lock time from every coarse start code"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typical"]
reason = "RTL simulation"
unit = "failures"

[[spec]]
name = "raw_offset"
figure = "channel_trim.raw_offset_mv"
samples = 2
corners = ["typical"]
stretch = true
unit = "mV"
about = "offset before trim"

[[spec]]
name = "area"
figure = "sampler_array.area_um2"
stretch = true
unit = "um2"
about = "drawn sampler array"
