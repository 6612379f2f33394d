* transmission gate: on-resistance from 0.25 VDD to 0.75 VDD, and off leakage
* supplies
vvdd vdd 0 {vdd}

* inputs
ven en 0 {vdd}
venb en_b 0 0
vin in 0 {0.5*vdd}

* output held 10 mV below the input through a sense source
vsense out held 0
eout held offset in 0 1
voffset offset 0 -0.01

* ngspice's default gmin of 1e-12 S across each junction would read as about
* 2 pA of leakage, more than the off gate leaks at tt
.option gmin=1e-15

* device under test
xdut in out en en_b vdd 0 tgate_mux

.control
op
let supply = v(vdd)
let low = 0.25 * supply
let high = 0.75 * supply
let step = 0.01 * supply
let half = 0.5 * supply
let minus_half = -0.5 * supply
set supply = $&supply
set low = $&low
set high = $&high
set step = $&step
set half = $&half
set minus_half = $&minus_half
dc vin $low $high $step
let ron = 0.01 / abs(i(vsense)) / 1000
let worst = vecmax(ron)
echo "ron_max_kohm = $&worst"

* off: the gate's ends at 0.75 VDD and 0.25 VDD, both ways round
alter ven dc = 0
alter venb dc = $supply
alter vin dc = $high
alter voffset dc = $minus_half
op
let leak_down = abs(i(vsense))
set leak_down = $&leak_down
alter vin dc = $low
alter voffset dc = $half
op
let leak_up = abs(i(vsense))
let leak = $leak_down
if leak_up > leak
  let leak = leak_up
end
let leak_na = leak * 1e9
echo "leak_na = $&leak_na"
.endc
.end
