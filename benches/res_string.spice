* res_xhigh_po string of 16 units: unit and end-to-end resistance, neighbour ratio
* supplies
vtop t16 0 {vdd}

* device under test
xdut 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 0 res_string_16_l2p9

.control
op
let current = -i(vtop)
let unit = (v(t9) - v(t8)) / current / 1000
let whole = v(t16) / current / 1000
let ratio = (v(t9) - v(t8)) / (v(t8) - v(t7))
echo "unit_kohm = $&unit"
echo "end_kohm = $&whole"
echo "ratio = $&ratio"
.endc
.end
