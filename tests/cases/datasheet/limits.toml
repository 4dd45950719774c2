# rows for the datasheet table tests, in the form of signoff/posnull.limits.toml
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -4.0
max = 4.0
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "bw_g10"
figure = "ac.bw_g10_mhz"
min = 20.0
unit = "MHz"

[[spec]]
name = "function"
figure = "func.gain"
min = 9.5
max = 10.5

[[spec]]
name = "noise_1m"
figure = "noise.vn_1m_nv"
max = 15.0
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "model_bw"
figure = "model.bw_err_pct"
min = -15.0
max = 15.0
unit = "%"
