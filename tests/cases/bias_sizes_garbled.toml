# The bias of a sizes file whose resistor-side nfet has no whole number of fingers
[ladder]
unit_width = 0.69
unit_length = 2.9

[bias]
resistor_units = 81
core_n = { w = 2.0, l = 4.0, fingers = 1 }
core_nk = { w = 2.0, l = 4.0, fingers = "eight" }
core_p = { w = 2.0, l = 4.0, fingers = 2 }
