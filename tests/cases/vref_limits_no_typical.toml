# A vref limits file whose first corner is not the typical one, for the sizing code's refusal.
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_n40C_1v62_rchigh"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.80
temp = 27
