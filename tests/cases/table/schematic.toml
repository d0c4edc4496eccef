# A second run on the schematic netlists
name = "margins"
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

[[cell]]
name = "cell_b"
schematic = "spice/cell_b.sp"

[[bench]]
name = "margin"
deck = "benches/margin.sp"

[[spec]]
name = "headroom"
about = "Least VDS - VDSAT"
figure = "margin.headroom_v"
min = 0
unit = "V"
