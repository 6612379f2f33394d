Primitive library: characterisation
===================================

The Release 1 library draws res_xhigh_po unit arrays, single nfet_01v8 and
pfet_01v8 devices and the transmission gate of the multiplexers, each inside a
closed guard ring of its own kind. Every generator writes the layout and the
netlist of its cell in the same call, with the pin order declared once, so LVS
holds by construction and the testbenches connect by that order.

.. list-table:: Signed-off cells
   :header-rows: 1

   * - Cell
     - Contents
     - Pins
   * - res_string_16_l2p9
     - 16 units of 0.69 by 2.9 um in series, one dummy at each end
     - t0 ... t16, VSS
   * - res_string_8_l5p8
     - 8 units of 0.69 by 5.8 um in series, two dummies at each end
     - t0 ... t8, VSS
   * - res_string_4_l0p51
     - 4 units of 0.69 by 0.51 um in series, the shortest unit we draw
     - t0 ... t4, VSS
   * - res_units_4_l2p9
     - 4 independent units of 0.69 by 2.9 um
     - a1, b1 ... a4, b4, VSS
   * - res_units_4_w1p41_l5p8
     - 4 independent units of 1.41 by 5.8 um
     - a1, b1 ... a4, b4, VSS
   * - nfet_w0p42_l0p15, nfet_w2_l0p5_f4
     - one nfet_01v8 in a p-tap ring (the second with four fingers, gate below)
     - D, G, S, VSS
   * - pfet_w0p84_l0p15, pfet_w4_l1_f3
     - one pfet_01v8 in an n-well ring
     - D, G, S, VDD
   * - tgate_mux
     - two 2.5 um fingers of nfet_01v8 and of pfet_01v8 at l = 0.15 um
     - in, out, en, en_b, VDD, VSS
   * - tgate_mux_inv
     - the same gate with its control inverter
     - in, out, en, VDD, VSS

Every cell is signed off by ``signoff run signoff/primitives.toml``, which runs
the PDK's KLayout DRC deck and Magic's full rules, Magic extraction and netgen
LVS with sizes, and the testbenches below on the extracted netlists at the three
locked corners (tt_27C_1v80, ss_n40C_1v62_rchigh, ff_105C_1v98_rclow). Every
figure on this page comes from that run at commit e6a89b5 on 2026-12-24, which
ended in SIGNOFF PASS, unless it says otherwise.

Resistor unit array
-------------------

The unit is res_xhigh_po at W = 0.69 um and L = 2.9 um, with a 2.08 um contacted
head at each end. Magic extracts it as sky130_fd_pr__res_xhigh_po_0p69 with l equal
to the poly_res length. The testbench (benches/res_string.spice) puts VDD across the
16-unit string res_string_16_l2p9 and reads the middle unit, the whole string and
the ratio of two neighbours. A second testbench (benches/res_string_long.spice) does
the same on the 8-unit string of 5.8 um units, res_string_8_l5p8.

The band of the unit row comes from the equations of the model card (moonlit/resmodel.py):
a sheet of 2000 ohm/sq moved 15 % by the resistor corners, and 188.2/(Weff + 1.41)
ohm per head moved 12.5 %, which gives 7.78 to 10.51 kohm. The band is widened by
1 % for the voltage coefficient. tests/test_res_hand.py compares the hand value with
ngspice within 0.5 % at five sizes (widths of 0.35 to 5.73 um, lengths of 0.51 to
5.8 um), with 10 mV across each unit, and tests/test_resmodel.py compares the band with ngspice's
ll and hh sections within 0.2 %. The model's mismatch, 4.64 %/sqrt(W L) on the
body, gives 4.55 % for the ratio of two neighbours at 2.9 um and 3.25 % at 5.8 um.
The 40-sample figures, 4.19 % and 3.14 %, lie within the spread of such an
estimate (about 11 %).

Units shorter than 0.51 um are refused. The PDK allows 0.5 um, but Magic applies
its 0.35 um poly.1a width to the body less 0.08 um at each end, and a string of
0.505 um units failed Magic's DRC with "uhrpoly resistor width < 0.35um (P+
poly.1a)" in a run outside CI on 2026-12-24. res_string_4_l0p51 is signed off at
the limit itself.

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
pfet_01v8, all at l = 0.15 um. The testbench (benches/tgate.spice) sweeps the input
from 0.25 VDD to 0.75 VDD with 10 mV across the gate and takes the worst
on-resistance, then turns the gate off with its ends at 0.75 VDD and 0.25 VDD,
both ways round, and takes the larger leakage.

The worst point is mid-rail at ss, -40 C and 1.62 V, where neither device has
much more than 0.8 V of drive. Inside each multiplexer's own range (0.61 to
0.75 VDD for vrefp, 0.25 to 0.39 VDD for vrefn) one device has strong drive and
the resistance is far lower. We size for mid-rail anyway, because the testbench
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
     - 270.4
     - 1.17
     - kohm
   * - tgate_leak_na
     - 0.14
     - 0.00005
     - 0.00001
     - 0.0039
     - nA

The off devices see a negative gate drive of half the supply, so their leakage
is small. The testbench sets gmin to 1e-15 S. At ngspice's default of 1e-12 S
every junction conducts about 1 pA, and the leakage read 0.0016 to 0.0022 nA at
tt and ss, which was the simulator and not the devices. Figures below 1 pA lie
under ngspice's default current tolerance (abstol) and are only upper bounds.

The gate cells are extracted with their wiring resistance (parasitics "rc"),
which adds about 0.13 kohm at ff and nothing that matters at the slow corner.
tests/test_tgate_ron.py compares the extracted gate with the PDK devices alone at
mid-rail at tt (within 5 %). It also removes the layout's own pfets, then its own
nfets, from the extracted netlist. In the extraction that ``signoff extract`` made
at commit e6a89b5, at 0.45 V the nfets alone give the Ron of the whole gate (305.4 ohm) and the pfets
alone 35 Mohm, and at 1.35 V the pfets alone give the whole gate's 1383 ohm and the
nfets alone 235 Mohm. So the nfets carry the low end and the pfets the high one.

The same testbench was run once, outside CI, on the gate's own netlist
(build/netlist/tgate_mux.spice, the devices without wiring) at every crossing of
tt, ss, ff, sf and fs, -40, 27 and 105 C, and 1.62 and 1.98 V
(``python benches/tgate_crossings.py`` at commit f04595b, on 2026-12-24). The
script builds each deck from benches/tgate.spice itself. The worst on-resistance
was 270.37 kohm at ss, -40 C, 1.62 V, which is a locked corner, and the worst
leakage 0.0054 nA at ff, 105 C, 1.62 V. Both rows hold at every crossing.

Layout checks
-------------

Three checks of our own read every built GDS before sign-off, because sign-off
cannot see what they look for. Each has a planted fault in signoff/primitives.toml
that must make it fail in the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Check
     - Why sign-off cannot see it
     - Planted fault and what the check prints
   * - ``make check-rings``: every device in a closed ring of its own kind
     - Extraction gives only R and C, so a missing or open ring never shows.
     - tests/faults/ring_removed_primitive.patch draws the resistor array
       without its p-tap ring: "not inside a closed p-tap ring".
   * - ``make check-devices``: the drawn devices of each kind, dummies
       included, as many as the netlist lists
     - netgen leaves a device whose terminals all sit on one net out of LVS.
       With the outer right dummy of res_string_8_l5p8 deleted, lvs still
       reported "12 devices and 10 ports match".
     - tests/faults/dummy_removed_primitive.patch leaves the last end dummy
       out of the layout and keeps it in the netlist: "device counts differ".
   * - ``make check-implants``: nsdm or psdm encloses every diff and tap by
       nsd.5a, psd.5a, nsd.5b or psd.5b
     - The PDK's KLayout deck has no such rule. The nsdm of nfet_w2_l0p5_f4
       moved by 25 nm (0.100 um of enclosure) passed drc.
     - tests/faults/implant_short_primitive.patch draws every MOS implant
       25 nm short on one side: "encloses the diff by 0.100 um, less than
       0.125 um".

The gaps in LVS and DRC stand in signoff/pending as primitives:lvs:dummies and
primitives:drc:implants, with reasons that start with 'tool:'. The device count
compares numbers only, not sizes, so a dummy drawn at the wrong length passes it.
The implant check refuses a diff that butts a tap, which no cell draws yet.
