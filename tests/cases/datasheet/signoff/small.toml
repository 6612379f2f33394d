# Two benches and four rows for the datasheet script's tests; the ss Ron lies just past its limit.
include = "signoff/small.limits.toml"

[library]
cells = ["tgate_mux", "npair_w4_l0p5"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "tgate"
deck = "build/benches/tgate.spice"

[[spec]]
name = "tgate_ron_kohm"
figure = "tgate.ron_max_kohm"
max = 400
unit = "kohm"
about = "worst on-resistance of the gate"
cell = "tgate_mux"

[[spec]]
name = "tgate_ron_min_kohm"
figure = "tgate.ron_min_kohm"
min = 0.2
unit = "kohm"
about = "least on-resistance of the gate"
cell = "tgate_mux"

[[bench]]
name = "pairs"
deck = "build/benches/pairs.spice"

[[spec]]
name = "npair_w4_l0p5_offset_sigma"
figure = "pairs.npair_w4_l0p5_offset_mv"
max = 2.5
statistic = "sigma"
samples = 4
unit = "mV"
about = "input offset sigma of npair_w4_l0p5 (hand sigma 1.401 mV)"
cell = "npair_w4_l0p5"

[[spec]]
name = "npair_w4_l0p5_offset"
figure = "pairs.npair_w4_l0p5_offset_mv"
min = -0.2
max = 0.2
unit = "mV"
about = "systematic input offset of npair_w4_l0p5"
cell = "npair_w4_l0p5"
