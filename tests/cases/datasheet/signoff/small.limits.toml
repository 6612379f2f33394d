# Corners of the datasheet script's test case.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_n40C_1v62_rchigh"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_105C_1v98_rclow"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"
