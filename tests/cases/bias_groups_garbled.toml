# The bias of a sizes file of groups whose resistor-side nfet has no whole number of fingers
[ladder]
unit_width = 0.69
unit_length = 2.9

[bias]
resistor = { generator = "resistor_array", units = 81, width = 0.69, length = 2.9, dummies = 1, connection = "string" }
pmirror = { generator = "mirror", kind = "pfet", w = 2.0, l = 4.0, ratios = [2, 2, 2, 2], fingers = 2, pattern = "ABBA", dummies = 1, devices = ["core_p", "core_p", "out_p", "out_p"] }
core_n = { generator = "nfet", w = 2.0, l = 4.0, fingers = 1, devices = ["core_n"] }
core_nk = { generator = "nfet", w = 2.0, l = 4.0, fingers = 8.5, devices = ["core_nk"] }

[buffer_p]

[buffer_n]

[mux]

[decoder]
