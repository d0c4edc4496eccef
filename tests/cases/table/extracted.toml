include = "tests/cases/table/spec.limits.toml"

[library]
cells = ["cell_a", "cell_b", "sky130_fd_sc_hd__buf_1"]

[[cell]]
name = "cell_a"
schematic = "spice/cell_a.sp"
layout = "build/layout/cell_a.gds"

[[cell]]
name = "cell_b"
schematic = "spice/cell_b.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "cmfb"
deck = "benches/cmfb.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "ctrl_flow"
command = "bash flow/ctrl_flow.sh"
no_corners = "the flow times its own corners"

# Own row with the upper limit nearer
[[spec]]
name = "band_low_cm"
about = "Centre frequency at a low input common mode"
figure = "ac.f0_mhz"
min = 0.5
max = 1.5
unit = "MHz"
at = {vincm = 0.3}
