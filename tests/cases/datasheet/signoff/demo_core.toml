kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.6
temp = 27

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 0.7
temp = 70

[[bench]]
name = "core_gm"
deck = "benches/core_gm.sp"

[[spec]]
name = "core_gm"
figure = "core_gm.gm_ns"
min = 300
unit = "nS"
about = "open-loop transconductance of the extracted core"
at = {range = [0, 1]}

[[spec]]
name = "core_area"
figure = "exg_core.area_um2"
max = 80000
unit = "um2"
about = "bounding box of the drawn core"
stretch = true
