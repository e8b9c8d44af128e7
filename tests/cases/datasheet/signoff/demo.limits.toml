# a small channel for the datasheet table's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.6
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.55
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 0.7
temp = 70

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 33
max = 35
unit = "dB"
about = "midband closed-loop gain, both ranges"
at = {range = [0, 1]}

[[spec]]
name = "fh_ecg"
figure = "ac.fh_hz"
min = 150
max = 400
unit = "Hz"
about = "upper -3 dB frequency, ECG range"
at = {range = 0}

[[spec]]
name = "noise_ecg"
figure = "noise.vn_uvrms"
max = 20
unit = "uVrms"
about = "input-referred noise, ECG range"
at = {range = 0}

[[spec]]
name = "function_tt"
figure = "tran.gain_db"
min = 33
max = 35
unit = "dB"
about = "transient gain at the typical corner"
corners = ["tt"]
reason = "the typical corner alone"
at = {range = 0}

[[spec]]
name = "function_mismatch"
figure = "tran.gain_db"
min = 33
max = 35
unit = "dB"
about = "transient gain under mismatch"
samples = 3
at = {range = 0}

[[spec]]
name = "model_fh"
figure = "model.fh_error_pct"
max = 15
unit = "%"
about = "model upper edge against the extracted transistors"
at = {range = [0, 1]}

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 60
unit = "dB"
about = "CMRR at 50 Hz under mismatch"
stretch = true
samples = 3
at = {range = 0}
