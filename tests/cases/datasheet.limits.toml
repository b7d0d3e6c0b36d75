# Datasheet test limits
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test input"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.2
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.4
temp = 70

[[spec]]
name = "gain_error"
figure = "func.err_db"
max = 1.0
unit = "dB"

[[spec]]
name = "margin"
figure = "loops.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "range_stretch"
figure = "noise.dr_db"
min = 72
unit = "dB"
stretch = true

[[spec]]
name = "fc_temperature"
figure = "tempco.fc_khz"
min = 1.45
max = 1.75
unit = "kHz"
corners = ["tt"]
reason = "test input"
at = {temp = [0, 27, 70]}

[[spec]]
name = "offset"
figure = "offset.iout_na"
max = 4.0
unit = "nA"
samples = 4

[[spec]]
name = "floor_mismatch"
figure = "tune.fc_min_khz"
max = 1.6
unit = "kHz"
samples = 4
corners = ["slow_cold"]
reason = "test input"

[[spec]]
name = "top_mismatch"
figure = "tune.fc_max_khz"
min = 8.0
unit = "kHz"
samples = 4
corners = ["fast_hot"]
reason = "test input"

[[spec]]
name = "model_thd"
figure = "model.thd_err_pp"
max = 0.5
unit = "pp"
