include = "tests/cases/table/spec.limits.toml"

[[cell]]
name = "cell_a"
schematic = "spice/cell_a.sp"
layout = "build/layout/cell_a.gds"

[[bench]]
name = "ctrl_flow"
command = "bash flow/ctrl_flow.sh"

[[bench]]
name = "probe"
command = "python3 benches/probe.py"
cell = "cell_a"

[[bench]]
name = "lint"
command = "bash flow/lint.sh"

[[spec]]
name = "probe_gain"
about = "Gain of the probed cell"
figure = "probe.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "lint_warnings"
about = "Lint warnings"
figure = "lint.warnings"
max = 0
corners = ["tt"]
