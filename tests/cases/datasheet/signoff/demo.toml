include = "signoff/demo.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "tran"
deck = "benches/tran.sp"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"

[[bench]]
name = "ota_dc"
deck = "benches/ota_dc.sp"

[[bench]]
name = "pseudo_res"
deck = "benches/pseudo_res.sp"

[[spec]]
name = "otao_offset"
figure = "ota_dc.offset_mv"
min = -18
max = 18
unit = "mV"
about = "OTAO less VREF, 3 sigma about the mean"
samples = 3
statistic = "3sigma"
corners = ["fast_hot"]
reason = "least swing"
at = {range = 0}

[[spec]]
name = "x_window"
figure = "ota_dc.x_margin_ut"
min = 0
unit = "UT"
about = "X inside its window"
samples = 2
at = {range = 0}

[[spec]]
name = "pseudo_resistance"
figure = "pseudo_res.r_tohm"
min = 1.6
unit = "Tohm"
about = "pseudo-resistance at half supply"
