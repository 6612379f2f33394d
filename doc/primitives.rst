Primitive library: characterisation
===================================

The Release 1 cells are drawn by moonlit and signed off by ``signoff run
signoff/primitives.toml``, which runs the kit's KLayout DRC deck and Magic's full
rules, Magic extraction and netgen LVS with sizes, and the benches below on the
extracted netlists at the three locked corners (tt_27C_1v80, ss_n40C_1v62_rchigh,
ff_105C_1v98_rclow). Every figure on this page comes from that run at commit
48367da on 2026-12-24, which ended in SIGNOFF PASS, unless it says otherwise.

Resistor unit array
-------------------

The unit is res_xhigh_po at W = 0.69 um and L = 2.9 um, with a 2.08 um contacted
head at each end. Magic extracts it as sky130_fd_pr__res_xhigh_po_0p69 with l equal
to the poly_res length. The bench (benches/res_string.spice) puts VDD across the
16-unit string res_string_16_l2p9 and reads the middle unit, the whole string and
the ratio of two neighbours. A second bench (benches/res_string_long.spice) does
the same on the 8-unit string of 5.8 um units, res_string_8_l5p8.

The band of the unit row comes from the equations of the model card (moonlit/resmodel.py):
a sheet of 2000 ohm/sq moved 15 % by the resistor corners, and 188.2/(Weff + 1.41)
ohm per head moved 12.5 %, which gives 7.78 to 10.51 kohm. The band is widened by
1 % for the voltage coefficient. At tt the hand value is 9.146 kohm and
tests/test_res_hand.py finds 9.140 kohm in ngspice, so the heads (2 % of the
unit) are in. The model's mismatch, 4.64 %/sqrt(W L) on the body, gives 4.55 % for
the ratio of two neighbours at 2.9 um and 3.25 % at 5.8 um. The 40-sample figures,
4.19 % and 3.14 %, lie within the spread of such an estimate (about 11 %).

.. list-table::
   :header-rows: 1

   * - Row
     - Min
     - Max
     - tt
     - ss_n40C_1v62_rchigh
     - ff_105C_1v98_rclow
     - Unit
   * - res_unit_kohm
     - 7.70
     - 10.62
     - 9.140
     - 10.502
     - 7.755
     - kohm
   * - res_end_kohm
     - 123.2
     - 169.9
     - 146.25
     - 168.04
     - 124.08
     - kohm
   * - res_ratio_sigma (40 samples at tt, sigma/mean)
     -
     - 0.059
     - 0.0419
     -
     -
     -
   * - res_long_unit_kohm (0.69 by 5.8 um)
     - 15.40
     - 21.24
     - 18.283
     - 21.017
     - 15.526
     - kohm
   * - res_long_ratio_sigma (40 samples at tt, sigma/mean)
     -
     - 0.042
     - 0.0314
     -
     -
     -

Note that ngspice applies no temperature coefficient to res_xhigh_po, so the
unit moves only with the resistor corner here. The string is a ratio and does not
care.

Transmission gate
-----------------

The multiplexer's gate (tgate_mux) has two 2.5 um fingers of nfet_01v8 and two of
pfet_01v8, all at l = 0.15 um. The bench (benches/tgate.spice) sweeps the input
from 0.25 VDD to 0.75 VDD with 10 mV across the gate and takes the worst
on-resistance, then turns the gate off with its ends at 0.75 VDD and 0.25 VDD,
both ways round, and takes the larger leakage.

The worst point is mid-rail at ss, -40 C and 1.62 V, where neither device has
much more than 0.8 V of drive. Inside each multiplexer's own range (0.61 to
0.75 VDD for vrefp, 0.25 to 0.39 VDD for vrefn) one device has strong drive and
the resistance is far lower. We size for mid-rail anyway, because the bench
sweeps it. A schematic run of the same sweep with single 0.84 um devices reached
1.24 Mohm there.

The limit of 400 kohm follows from settling. The tap node sees the tap
resistance (1 Mohm at most) and Ron into about 0.1 pF, and must settle to 1 mV
within 1 us of the 20 us settle row. The leakage limit of 0.14 nA is the 1 nA that
seven off gates may put into the selected tap, divided by seven.

.. list-table::
   :header-rows: 1

   * - Row
     - Max
     - tt
     - ss_n40C_1v62_rchigh
     - ff_105C_1v98_rclow
     - Unit
   * - tgate_ron_kohm
     - 400
     - 3.62
     - 270.5
     - 1.17
     - kohm
   * - tgate_leak_na
     - 0.14
     - 0.0019
     - 0.0016
     - 0.0059
     - nA

The off devices see a negative gate drive of half the supply, so their leakage
is small. The gate cells are extracted with their wiring resistance (parasitics
"rc"), which adds about 0.13 kohm at ff and nothing that matters at the slow
corner. tests/test_tgate.py compares the extracted gate with the kit devices alone
at mid-rail at tt (within 5 %), and checks that the nfet carries the low end and
the pfet the high one.

The same bench on the schematic devices alone was run once, outside CI, at every
crossing of tt, ss, ff, sf and fs, -40, 27 and 105 C, and 1.62 and 1.98 V
(``python benches/tgate_crossings.py``, on 2026-12-24). The worst on-resistance
was 270.4 kohm at ss, -40 C, 1.62 V, which is a locked corner, and the worst
leakage 0.0070 nA at ff, 105 C, 1.62 V. Both rows hold at every crossing.

Ring check
----------

``make check-rings`` passes every cell above, and the planted fault
tests/faults/ring_removed_primitive.patch, which draws the resistor array without
its p-tap ring, makes it fail with "not inside a closed p-tap ring" in the same
sign-off run.

Device count check
------------------

netgen leaves a device whose terminals all sit on one net out of LVS, so the
dummies of the resistor arrays are never compared. With the outer right dummy of
res_string_8_l5p8 (its poly from x = 13.09 to 13.78 um) deleted from the GDS, lvs
still reported "12 devices and 10 ports match" and the ring check passed.
``make check-devices`` counts the nfet and pfet gate fingers, resistor units and MIM
plates of every cell, dummies included, and compares the count of each kind with
the cell's netlist. It passes every cell above, and the planted fault
tests/faults/dummy_removed_primitive.patch, which leaves the last end dummy of the
resistor array out of the layout but keeps it in the netlist, makes it fail with
"device counts differ" in the same sign-off run.
