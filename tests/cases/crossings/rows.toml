# Benches and rows of a small case for tests/test_crossings.py
kind = "models"
kit = "sky130"

[[cell]]
name = "bolmon_core"
layout = "build/layout/bolmon_core.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "transfer"
deck = "tb/transfer.sp"

[[bench]]
name = "loop"
deck = "tb/loop.sp"

[[bench]]
name = "step"
deck = "tb/step.sp"

[[bench]]
name = "startup"
deck = "tb/startup.sp"

[[spec]]
name = "offset_systematic"
figure = "transfer.vos_mv"
min = -0.5
max = 0.5
unit = "mV"

[[spec]]
name = "offset_sigma"
figure = "transfer.vos_mv"
max = 2.0
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "phase_margin_range"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {range_sel = [0, 1], frac = [0, 0.5, 1]}

[[spec]]
name = "dc_gain_stretch"
figure = "loop.dc_gain_db"
min = 110
unit = "dB"
stretch = true

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 2.0
unit = "us"
at = {range_sel = [0, 1]}

[[spec]]
name = "supply_current"
figure = "startup.idd_ua"
max = 160
unit = "uA"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "startup"
figure = "startup.out_v"
min = 0.70
max = 0.90
unit = "V"
