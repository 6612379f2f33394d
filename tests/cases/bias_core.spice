* bias core alone: the beta multiplier's nfets, pfets and resistor string at one corner
* The test writes models.spice (the kit's sections for the corner), core.spice (the
* bias_core subcircuit, one instance a finger and a unit) and corner.spice (.temp, vdd).
.include models.spice
.include core.spice
.include corner.spice

* supplies
vdd vdd 0 {vdd}

* device under test, with the resistor branch's current sensed at the string's top
vsense ns nr 0
xcore vdd np nb ns nr 0 bias_core

* The zero-current state is also a solution, so the gates start near the live one.
.nodeset v(np)=1.0 v(nb)=0.5

.control
op
let current = i(vsense)
let resistance = v(nr) / current
let gate_p = v(np)
let gate_n = v(nb)
let source = v(ns)
let supply = -i(vdd)
echo "current = $&current"
echo "resistance = $&resistance"
echo "gate_p = $&gate_p"
echo "gate_n = $&gate_n"
echo "source = $&source"
echo "supply = $&supply"
.endc
.end
