Primitive library: characterisation
===================================

The Release 1 library draws res_xhigh_po unit arrays, single nfet_01v8 and
pfet_01v8 devices, the transmission gate of the multiplexers, and differential
pairs and current mirrors about a common centre, each inside a closed guard ring
of its own kind. Every generator writes the layout and the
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
   * - npair_w4_l0p5, npair_w2_l1, npair_w2_l2_cross
     - nfet_01v8 differential pairs in a p-tap ring (see below)
     - d1, d2, g1, g2, s, VSS
   * - ppair_w4_l0p5, ppair_w2_l1, ppair_w2_l2_cross
     - pfet_01v8 differential pairs in an n-well ring whose net is a pin
     - d1, d2, g1, g2, s, well
   * - nmirror_w2_l1_1to1, nmirror_w2_l1_1to2to4, nmirror_w1_l8_cross
     - nfet_01v8 current mirrors in a p-tap ring
     - d0, d1 (, d2), s, VSS
   * - pmirror_w2_l1_1to1, pmirror_w2_l1_1to2to4, pmirror_w1_l8_cross
     - pfet_01v8 current mirrors in an n-well ring
     - d0, d1 (, d2), s, well

Every cell is signed off by ``signoff run signoff/primitives.toml``, which runs
the PDK's KLayout DRC deck and Magic's full rules, Magic extraction and netgen
LVS with sizes, and the testbenches below on the extracted netlists at the three
locked corners (tt_27C_1v80, ss_n40C_1v62_rchigh, ff_105C_1v98_rclow). Every
figure in the sections on resistors and gates comes from that run at commit
e6a89b5 on 2026-12-24, and every figure of the pairs and mirrors from the run at
commit 084036d on 2026-12-25; both ended in SIGNOFF PASS. A figure from any other
run names that run.

Resistor unit array
-------------------

The unit is res_xhigh_po at W = 0.69 um and L = 2.9 um, with a 2.08 um contacted
head at each end. Magic extracts it as sky130_fd_pr__res_xhigh_po_0p69 with l equal
to the poly_res length. The testbench (xschem/benches/res_string.sch) puts VDD
across the 16-unit string res_string_16_l2p9 and reads the middle unit, the whole
string and the ratio of two neighbours. A second testbench
(xschem/benches/res_string_long.sch) does the same on the 8-unit string of 5.8 um
units, res_string_8_l5p8.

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
pfet_01v8, all at l = 0.15 um. The testbench (xschem/benches/tgate.sch) sweeps the
input from 0.25 VDD to 0.75 VDD with 10 mV across the gate and takes the worst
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
script builds each deck from the testbench itself, now the deck that make
netlists from xschem/benches/tgate.sch. The worst on-resistance was 270.37 kohm
at ss, -40 C, 1.62 V, which is a locked corner, and the worst leakage 0.0054 nA
at ff, 105 C, 1.62 V. Both rows hold at every crossing.

Differential pairs and current mirrors
--------------------------------------

A pair or a mirror is a set of identical units, each of ``fingers`` fingers of w
by l with the source on both outer columns, so neighbouring units share one source
diffusion. The units stand in one row that reads the same from both ends (pattern
``"ABBA"``), or in two rows where the upper one is the lower turned end for end
(``"AB/BA"``). Every device therefore has its centroid at the centre of the
array. A dummy unit on a diffusion of its own closes each end of a row, and a
two-row array also gets a dummy row above and below. Gate, drain and source of
every dummy are tied to the ring.

Drains and the shared source run on met2 tracks along the row, below it in one
row and between the rows in two. Every drain track of a row spans the same
columns with one via per drain column. In two rows each drain joins its two tracks
on a met2 riser, the first drain at the left end and the second at the right, so
both have equal lengths of track and riser. A mirror's reference drain d0 reaches
the common gate on the left riser, which carries no current.

.. code-block:: python

   from moonlit.primitives.diff_pair import diff_pair
   from moonlit.primitives.mirror import mirror

   pair = diff_pair("pfet", w=4, l=0.5, units=4, fingers=2, pattern="ABBA", dummies=1)
   bias = mirror("nfet", w=1, l=8, ratios=[2, 2], fingers=2, pattern="AB/BA", dummies=1)

.. list-table::
   :header-rows: 1

   * - Pin
     - Pair
     - Mirror
   * - d1, d2
     - drains of sides 1 and 2 (met2)
     - d0 is the reference drain and the gate, d1 ... dn the outputs (met2)
   * - g1, g2
     - gates of sides 1 and 2 (met1)
     -
   * - s
     - shared source (met2)
     - shared source (met2)
   * - VSS or well
     - the p-tap ring of an nfet cell, or the n-well ring of a pfet cell
     - the same

The n-well of a pfet cell is a pin of its own, so the vrefn buffer can tie the
well of its input pair to s while a plain pair ties it to VDD. A pair refuses an
odd number of units a side, because it cannot be centred in one row. A mirror
refuses more than one odd count in one row, and any odd count in two rows, so a
1:1 mirror is drawn as [2, 2] and a 2:1:1 mirror as [4, 2, 2]. The odd count of
[1, 2, 4] takes the middle unit. Fingers must be even and l at least 0.27 um,
because each finger holds its own poly contact.

.. list-table:: Signed-off sizes
   :header-rows: 1

   * - Cell
     - Devices
     - Pattern
     - Area (um2)
   * - npair_w4_l0p5, ppair_w4_l0p5
     - 4 units a side of 2 fingers of 4 by 0.5 um
     - ABBAABBA
     - 175.4, 178.6
   * - npair_w2_l1, ppair_w2_l1
     - 2 units a side of 2 fingers of 2 by 1 um
     - ABBA
     - 133.7, 136.6
   * - npair_w2_l2_cross, ppair_w2_l2_cross
     - 2 units a side of 2 fingers of 2 by 2 um
     - AB over BA
     - 421.1, 425.7
   * - nmirror_w2_l1_1to1, pmirror_w2_l1_1to1
     - [2, 2] units of 2 fingers of 2 by 1 um
     - ABBA
     - 129.5, 132.4
   * - nmirror_w2_l1_1to2to4, pmirror_w2_l1_1to2to4
     - [1, 2, 4] units of 2 fingers of 2 by 1 um
     - one row, the reference in the middle
     - 193.2, 197.1
   * - nmirror_w1_l8_cross, pmirror_w1_l8_cross
     - [2, 2] units of 2 fingers of 1 by 8 um
     - AB over BA
     - 873.3, 882.5

The pairs testbench (xschem/benches/pairs.sch) biases each pair with a 120 nA
tail, so 60 nA flows in each side. It holds the nfet drains at 0.8 VDD and the
pfet drains at 0.1 VDD, with the inputs at 0.5 VDD (nfet) and 0.35 VDD (pfet).
It sweeps the difference on g2 and reads the offset where both drain currents
are equal. ppair_w4_l0p5 has its well on s, as in the vrefn buffer, and the other
pfet pairs have theirs on VDD. The mirrors testbench (xschem/benches/mirrors.sch)
drives each reference with 1 uA (100 nA for the l = 8 um mirrors) and holds every
output at the reference drain's voltage. It reads each output's current ratio
error.

The tails of the pairs testbench are ideal, which hides a limit of the pfet pairs
at low input levels. In an operating point at ss, -40 C and 1.62 V, run outside CI
on 2026-12-25 at commit f57281c, the shared source sat 18 mV below VDD in
ppair_w2_l2_cross and 54 mV in ppair_w2_l1, both with their wells on VDD, and
175 mV in ppair_w4_l0p5 with its well on s. A transistor tail needs at least
4 UT (80 mV at -40 C) to stay saturated, so only the pair with its well on s
leaves it room. A pfet pair whose input sits near 0.35 VDD must have its well on
s, as the vrefn buffer does.

Under mismatch the PDK moves only the threshold of each finger (delvto in the
tt_mm section), by A over the square root of the gate area. A is
sw_mm_vth0_sky130_fd_pr__nfet_01v8 (3.356 mV um) times the model's small-device
factor for the nfet, and sw_mm_vth0_sky130_fd_pr__pfet_01v8 (5.856 mV um) for the
pfet. A side of n fingers averages n shifts, so a pair's offset sigma is the
square root of two times A/sqrt(W L n). A mirror output's ratio error is gm/Id
times the spread of the reference's and the output's thresholds, where gm/Id is
that of the reference at its testbench current in an ngspice operating point at
tt. moonlit/matching.py holds these equations. Each sigma limit is 1.3 times the
hand sigma, as for the resistor rows, and each corner limit is a tenth of it.
tests/test_matched_hand.py checks every limit against the equations. It also runs
40 copies of every cell under tt_mm in one ngspice run with seeds 1 and 2 and
requires the sample sigma to lie between 0.67 and 1.4 times the hand sigma. With
the mismatch doubled (mismatch_factor 2) every sigma row fails.

.. list-table:: Offset of the pairs (mV)
   :header-rows: 1

   * - Cell
     - Hand sigma
     - Sigma limit
     - Sigma, 40 samples at tt
     - Corner limit
     - Offset over the three corners
   * - npair_w4_l0p5
     - 1.401
     - 1.82
     - 1.205
     - ±0.14
     - 0.00007
   * - npair_w2_l1
     - 1.979
     - 2.57
     - 2.299
     - ±0.20
     - 0.0004
   * - npair_w2_l2_cross
     - 1.338
     - 1.74
     - 1.181
     - ±0.13
     - below 0.00001
   * - ppair_w4_l0p5
     - 2.070
     - 2.69
     - 2.023
     - ±0.21
     - -0.0002
   * - ppair_w2_l1
     - 2.928
     - 3.81
     - 3.588
     - ±0.29
     - -0.0011
   * - ppair_w2_l2_cross
     - 2.070
     - 2.69
     - 1.570
     - ±0.21
     - below 0.00001

.. list-table:: Current ratio error of the mirrors (%)
   :header-rows: 1

   * - Cell and output
     - gm/Id (1/V)
     - Hand sigma
     - Sigma limit
     - Sigma, 40 samples at tt
     - Corner limit
     - Error over the three corners
   * - nmirror_w2_l1_1to1, d1
     - 22.29
     - 4.410
     - 5.73
     - 4.965
     - ±0.44
     - 0.012 to 0.016
   * - nmirror_w2_l1_1to2to4, d1
     - 20.93
     - 5.073
     - 6.59
     - 4.728
     - ±0.51
     - -0.004 to -0.003
   * - nmirror_w2_l1_1to2to4, d2
     - 20.93
     - 4.631
     - 6.02
     - 4.111
     - ±0.46
     - 0.004 to 0.006
   * - nmirror_w1_l8_cross, d1
     - 21.34
     - 2.179
     - 2.83
     - 2.306
     - ±0.22
     - below 0.000001
   * - pmirror_w2_l1_1to1, d1
     - 16.74
     - 4.902
     - 6.37
     - 6.254
     - ±0.49
     - 0.027 to 0.039
   * - pmirror_w2_l1_1to2to4, d1
     - 15.31
     - 5.488
     - 7.14
     - 5.562
     - ±0.55
     - -0.003 to -0.002
   * - pmirror_w2_l1_1to2to4, d2
     - 15.31
     - 5.010
     - 6.51
     - 5.063
     - ±0.50
     - 0.020 to 0.027
   * - pmirror_w1_l8_cross, d1
     - 15.50
     - 2.269
     - 2.95
     - 2.011
     - ±0.23
     - below 0.000001

The 40-sample sigmas lie between 0.76 and 1.28 times the hand values. The sample
sigma of 40 draws spreads by about 11 %, so the extremes are about two spreads
out. pmirror_w2_l1_1to1 at 1.28 is close to its 1.3 limit. We take this for the
draw of its fixed seed. In a run outside CI on 2026-12-25 at commit 084036d, 200
copies of its schematic netlist under tt_mm, with the loop of
tests/test_matched_hand.py, gave 4.71 % and 4.81 % with seeds 3 and 4, which is
0.96 and 0.98 of the hand sigma.

The cells are extracted with their wiring resistance (parasitics "rc"). The
systematic errors of the one-row cells come from it. A sign-off run on
2026-12-25, on commit 1ac8dbe without its parasitics lines (the cells extracted
with capacitance only), read less than 3e-7 mV and 1e-8 % on every corner row. The likely cause is the shared
source track, whose current builds up toward the pin, so the drop along it is not
linear and a common centre cancels only its linear part. The two-row cells, with
their source between mirror-image rows, show no such error. All of these are at
most a tenth of the corner limits.

The centroid check (``make check-centroids``) puts every device of these twelve
cells at 0.0000 um from its reference, in a run at commit 084036d.

Layout checks
-------------

Four checks of our own read every built GDS before sign-off, because sign-off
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
     - tests/faults/implant_short_primitive.patch draws the implant of every
       MOS diffusion 25 nm short on one side: "encloses the diff by 0.100 um,
       less than 0.125 um". The pairs and mirrors keep a row-wide implant over
       their diffusions, so the fault is caught on the single devices and gates.
   * - ``make check-centroids``: every device of a pair or mirror has the mean
       of its drawn gate centres within one grid step (0.005 um) of the
       reference's
     - Extraction and LVS keep no positions. A pair drawn AABB is the same
       circuit as one drawn ABBA.
     - tests/faults/centroid_apart_primitive.patch draws every one-row pair
       AABB: "FAIL centroid of d2 lies ... um from that of d1".

The gaps in LVS and DRC stand in signoff/pending as primitives:lvs:dummies and
primitives:drc:implants, with reasons that start with 'tool:'. The device count
compares numbers only, not sizes, so a dummy drawn at the wrong length passes it.
The implant check refuses a diff that butts a tap, which no cell draws yet.
