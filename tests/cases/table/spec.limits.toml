# Specification rows of the table tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "band"
about = "Centre frequency"
figure = "ac.f0_mhz"
min = 0.5
max = 1.5
unit = "MHz"

[[spec]]
name = "ceiling"
about = "Settling time"
figure = "wake.settle_us"
max = 20
unit = "us"

[[spec]]
name = "floor"
about = "Phase margin"
figure = "cmfb.pm_deg"
min = 2
unit = "deg"

[[spec]]
name = "drift"
about = "Offset with mismatch"
figure = "ac.offset_mv"
max = 10
unit = "mV"
corners = ["tt", "slow"]
samples = 2

[[spec]]
name = "leak"
about = "Power-down current at the fast corner"
figure = "supply.idd_pd_ua"
max = 1
unit = "uA"
corners = ["fast"]
samples = 2

[[spec]]
name = "trim"
about = "Model error"
figure = "model.error_pct"
max = 5
unit = "%"
corners = ["tt"]

[[spec]]
name = "slack"
about = "Worst slack of the routed logic"
figure = "ctrl_flow.slack_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "area"
about = "Area of the drawn cell"
figure = "cell_a.area_um2"
unit = "um2"
stretch = true
