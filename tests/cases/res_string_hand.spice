* hand check: the middle unit of a 16-unit res_xhigh_po string at 1.8 V
.include models.spice
.include cell.spice
.param vdd=1.8
vtop t16 0 {vdd}
xdut 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 0 res_string_16_l2p9

.control
set num_threads=1
op
let current = -i(vtop)
let unit = (v(t9) - v(t8)) / current
echo "unit_ohm = $&unit"
.endc
.end
