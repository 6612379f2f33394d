* hand check: the second unit of a 4-unit res_xhigh_po string (res_hand), 10 mV a unit
* The model's voltage coefficient moves a short wide unit by some 4 % at 0.45 V,
* so the string is driven at 40 mV, where the hand equations hold.
.include models.spice
.include cell.spice
vtop t4 0 0.04
xdut 0 t1 t2 t3 t4 0 res_hand

.control
op
let current = -i(vtop)
let unit = (v(t2) - v(t1)) / current
echo "unit_ohm = $&unit"
.endc
.end
