* res_xhigh_po string of 8 units of 5.8 um: unit resistance and neighbour ratio
* supplies
vtop t8 0 {vdd}

* device under test
xdut 0 t1 t2 t3 t4 t5 t6 t7 t8 0 res_string_8_l5p8

.control
op
let current = -i(vtop)
let unit = (v(t5) - v(t4)) / current / 1000
let ratio = (v(t5) - v(t4)) / (v(t4) - v(t3))
echo "unit_kohm = $&unit"
echo "ratio = $&ratio"
.endc
.end
