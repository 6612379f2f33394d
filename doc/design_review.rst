Design review
=============

The reference divides VDD with one res_xhigh_po ladder tapped symmetrically
about VDD/2, selects a tap pair for the gain code with two 8:1 transmission
gate multiplexers, and drives vrefp and vrefn into 10 pF with two two-stage
Miller buffers. Its bias is a beta multiplier on the same resistor units. One
pd input turns off the string, the bias and the buffers' first stages, but not
the output stages. The primitives of the library (resistor arrays, MOS
devices, the transmission gate, guard rings) are its building blocks.

The plan's design review, made before any design work, records seven faults
(findings R1 to R7), and the plan now carries a fix for each. The table gives the case that fails without the fix, the fix and the
test or run that catches the fault if it returns. Step numbers are those of
the plan's order of work. Steps 1 to 5 and 6a are built, so the tests of later steps
are marked with the step that builds them.

.. list-table:: Findings of the plan's review
   :header-rows: 1
   :widths: 14 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Loop probe cannot be placed in the extracted vref
     - In the flat extraction of vref each buffer's output and inverting input
       are a single net, and the Tian probe needs a source between them. The
       loop testbench then prints no phase margin, both phase-margin rows fail at
       every corner, and the miller_half fault can never turn a passing row
       into a failing one.
     - high
     - Each buffer is a separate cell (vref_buffer_p, vref_buffer_n) with an
       inn port. Both cells are listed in signoff/vref.toml, extracted alone
       and placed unchanged in vref. The probe sits between out and inn, with
       10 pF on out and the input fed from the code 0 and code 7 tap voltages
       through the tap resistance.
     - The loop testbench on both extracted buffer cells at every locked corner,
       not built yet (step 8). The miller_half ``[[fault]]`` entry, not built
       yet (step 9).
   * - R2. Segment-short fault hides inside the 0.25 dB gain rows
     - At N = 464 a middle segment two units short moves code 7 by about
       -0.13 dB, and no code moves by more than -0.134 dB. With the healthy
       quantisation and systematic errors this stays inside the 0.25 dB rows
       at all twelve corners and in the Monte Carlo rows, and the planted
       fault passes. A lower N would show it but costs quantisation error the
       budget cannot spare.
     - high
     - Nominal rows gain_k0_nominal to gain_k7_nominal at tt without mismatch,
       limited to 0.06 dB (the systematic budget). The ladder search keeps N
       at or below 500, so the fault moves its most sensitive code by at least
       twice that limit, and it prints this catch margin. The fault names
       spec:gain_k7_nominal, or the code the search reports as most moved.
     - The nominal rows are in the locked limits. The gain testbench that prints
       them is not built yet (step 6b on the schematic, step 9 extracted).
       moonlit/vref/ladder.py keeps only strings whose catch margin is at least
       0.12 dB, and the chosen N = 464 moves code 7 by -0.131 dB with the
       middle segment two units short. tests/test_ladder.py checks that move
       against a hand calculation and refuses a string just below 0.12 dB. The
       segment_short ``[[fault]]`` entry is not built yet (step 9).
   * - R3. No headroom for the buffer input pairs at cold, low supply
     - At code 0 and 1.62 V the vrefp input sits at 1.215 V. At -40 C a
       diode-connected pfet load needs up to 1.08 V of Vsg while the input
       nfet needs about 0.5 V of Vgs, so at sf the pair's drains fall below
       its sources and the pair is in triode. A simulation of the planned
       stage gave gain_k0 errors of -0.20 dB at ss and -0.79 dB at sf. The
       vrefn PMOS tail at code 7 keeps only a few mV of Vsd, its current
       drops 4.5 to 8 times and settling passes 27 us.
     - high
     - The vrefp first stage is folded (NMOS pair into PMOS current sources,
       NMOS cascode mirror), which holds the pair's drains about 0.15 V below
       VDD. The vrefn input pair is short and wide, in weak inversion, in an
       n-well tied to its source. Before it writes any size, the sizing code
       checks Vds above 4 UT for every device at ss, sf and fs, -40 C and
       1.62 V, at codes 0 and 7, with threshold voltages from the kit models.
     - The pfet pair primitive has its n-well ring as a port of its own
       (well), and the pairs testbench runs ppair_w4_l0p5 with its well on
       s at the three locked corners (step 4). moonlit/vref/sizing.py refuses
       sizes with any device below 4 UT, or below Vov above weak inversion, at
       codes 0 and 7 at every corner, and tests/test_sizing.py refuses a device
       1 mV below 4 UT and takes one 1 mV above (step 6a). The gain and settle
       testbenches at ss_n40C_1v62_rchigh, sf_n40C_1v62_rchigh and
       fs_n40C_1v62_rchigh, not built yet (steps 6b and 9). The crossing run,
       not built yet (step 10).
   * - R4. Ring check misses a removed inner ring and rejects shared rings
     - A rule of exactly one hole per merged ring shape rejects good layouts
       (two rings sharing a side, a tap strip joined to a ring). It also
       passes an nfet whose p-tap ring was removed, because the device still
       lies inside the block's outer ring.
     - medium
     - Every hole of the merged tap shape of one type counts as a ring. Each
       device must lie in the innermost hole of its type that contains it,
       with the ring's inner edge within a set distance of the device group.
     - moonlit/checks/ringcheck.py with its tests in tests/test_ringcheck.py: an
       outer ring with its inner ring removed, a missing ring, a gap in each
       of tap, licon and li1, a ring not contacted along one side, a device
       just past the set distance and a garbled GDS must fail; two rings
       sharing a side and a tap strip joined to a ring must pass. ``make
       check-rings`` runs it on every built cell before sign-off, and the
       ring_removed_primitive ``[[fault]]`` of signoff/primitives.toml leaves
       the resistor array's ring out and must fail it. The ring_removed
       ``[[fault]]`` on vref is not built yet (step 9).
   * - R5. vrefp phase margin below 55 deg with hand gm values
     - The hand value gm = I/(n UT) is optimistic in this kit. The kit models
       give 2.61 uS for the nfet input at 100 nA and 14.1 to 17.5 uS for the
       pfet second stage at 0.8 to 1.0 uA. With Cc = 3 pF the pole ratio is
       1.62, and after the mirror doublet the margin is 52.7 deg at tt and
       54.1 deg at ss_n40C_1v62_rclow. A larger Cc restores the margin only by
       pushing slow-corner settling to about 22 us.
     - high
     - The sizing code takes gm/Id from the kit models at each corner. The
       first stage runs at 60 nA per side with Cc about 2 pF and the second
       stage at 1.0 uA, for a pole ratio of about 2.2. The margin is checked
       at the capacitor-low corners and includes the first-stage doublet.
     - tests/test_mostables.py compares the gm and current that the sizing
       code predicts for the input device of each buffer at tt and code 7
       with an ngspice .op of the same device, within 10 % (step 6a). The
       loop testbench at every locked corner, not
       built yet (steps 8 and 9). The 2 pF Miller capacitor cell
       mim_miller_w15p7_c4 is signed off with its extracted value at the
       capacitor-low corner as a row (mim_miller_c_ff, 1779 fF in the run at
       commit 7454f82), so the loop testbench can take Cc there (step 5).
       mim_miller_w15p7_c4_d0, the same capacitor without a dummy ring
       (1568 um2 against 5557 um2), is signed off under the same band
       (1780.8 fF at the capacitor-low corner in the run at commit 1742a31).
   * - R6. vrefn buffer misses the settling row at the slow corner
     - At ss_n40C_1v62_rchigh the vrefn pfet input gives only 1.20 to 1.50 uS
       at 57 nA, against the 2.2 uS that a shared Cc assumed. Slewing 0.224 V
       into 3.41 pF takes 6.7 us and the linear part a further 15.3 us, so
       the step settles in 20.3 to 23.7 us against the 20 us limit.
     - medium
     - Each buffer has a Cc chosen from its own gm1 for the same time
       constant as vrefp (about 1.8 pF for vrefn). The settling budget is
       worked for each buffer at the slow corner.
     - The settle testbench at ss_n40C_1v62_rchigh for both outputs, not built
       yet (steps 6b and 9). tests/test_sizing.py holds the predicted settling
       of both buffers at ss_n40C_1v62_rchigh and fs_n40C_1v62_rchigh below
       20 us (16.3 to 16.5 us for the committed sizes, step 6a).
   * - R7. CI would run the crossing configuration
     - If ``make test`` ran ``signoff run`` on every configuration in
       signoff/, it would also run signoff/vref_crossings.toml. That file has
       more than 40 corners, over three times the simulation of
       signoff/vref.toml, and CI would overrun its 60 minutes.
     - medium
     - ``make test`` names its configurations one by one, with no glob over
       ``signoff/*.toml``. It names signoff/primitives.toml now and adds
       signoff/vref.toml later. ``make crossings``, added with the crossing
       configuration at step 10, will be the only target that runs it, and
       CI never calls it.
     - The Makefile, and the CI log written by .ci/run, which prints every
       configuration it ran (step 1, and again at step 9 when
       signoff/vref.toml is added).

Smaller points
--------------

The review also corrected three smaller points in the plan. The first now has
a testbench of its own.

.. list-table:: Smaller points fixed in the plan
   :header-rows: 1
   :widths: 25 40 35

   * - Point
     - Fix in the plan
     - Planned coverage
   * - Multiplexer on-resistance
     - Over the tap range only one device of each transmission gate has
       strong drive, not both. Ron is therefore 7 to 90 kohm at -40 C, which
       is still small next to the 1 Mohm tap resistance and only adds a time
       constant at the tap node.
     - The tgate testbench of signoff/primitives.toml sweeps the input from
       0.25 VDD to 0.75 VDD on the extracted gate. Its worst point is mid-rail,
       where neither device has strong drive, so the gate of the multiplexer
       was widened to two 2.5 um fingers of each type to hold the
       tgate_ron_kohm row (400 kohm) at ss_n40C_1v62_rchigh. The 7 to
       90 kohm of the plan holds only inside each multiplexer's own range.
       The settle testbench is not built yet (step 6 on the schematic, step 9
       extracted).
   * - Power-down nfet width
     - The power-down nfet is about 2 um wide, to keep its on-resistance
       below 0.01 % of the string at ss, -40 C and 1.62 V.
     - The sizing code holds this limit, not built yet (step 6). A much
       larger error would show in the gain rows at ss_n40C_1v62_rchigh, not
       built yet (step 9).
   * - Power-down leakage of minimum-length pfets
     - A minimum-length pfet_01v8 leaks about 8 nA at ff and 105 C, nearly
       the whole 10 nA stretch row, so the decoder and the power-down
       switches use longer channels.
     - The powerdown testbench against the powerdown_current row at the ff,
       105 C corners, not built yet (step 6 on the schematic, step 9
       extracted).

Later findings
--------------

Twenty-one more findings came after the review, from a second reading of the
plan, from trying the first signed-off cells and from a second simulation of the
sizing. L3, L4 and L15 concern the primitives and are covered now. L16 to L19 and
L21 concern the sizing code and are covered by its tests. The others concern parts
of vref that are not drawn yet, and their rows stand in signoff/pending until their
testbenches exist.

.. list-table:: Later findings
   :header-rows: 1
   :widths: 14 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. Nothing tests start-up
     - Every vref testbench starts from an operating point, and an .op solve
       can land on the live state of the beta multiplier even when its
       start-up branch never works. All rows would pass with a dead
       reference.
     - high
     - A startup testbench ramps VDD from discharged nodes, then asserts and
       releases pd, with own rows startup_ramp and startup_pd of 50 us each.
     - The startup testbench on the schematic (step 6b) and on the extracted
       vref at every locked corner (step 9), not built yet. The sizing code
       holds the start-up latch's injection above ten times the bias current
       and its reset current above twice its hold current at every corner,
       which no testbench can replace for the ramp (step 6a).
   * - L2. The loop testbench with a fixed ibias reads the phase margin high
     - At ff, 105 C and res low the bias is 1.8 times its typical value. gm1
       follows it fully and gm2 of the moderately inverted second stage does
       not, so a buffer that shows 56 deg with a fixed 100 nA has about
       53 deg in vref.
     - medium
     - vref_bias is a signed-off cell and drives ibias of the buffer cells in
       the loop, settle and startup testbenches.
     - The loop testbench (xschem/benches/loop.sch) takes ibias from the
       schematic of vref_bias at every locked corner in ``signoff run
       signoff/vref.toml`` (step 6b), and the same testbench on the extracted
       buffer and bias cells (step 8) is not built yet. The sizing code solves the bias at
       every corner with the resistor's model-card temperature coefficients
       (1.79 times typical at ff, 105 C, res low), and tests/test_bias.py holds
       its current without them against a second simulation of the bias core
       alone at that corner and at tt (step 6a).
   * - L3. LVS cannot see a missing dummy
     - The outer end dummy of res_string_8_l5p8 deleted from its GDS still
       gives "12 devices and 10 ports match" in LVS, and the ring check
       passes. Dummies have every terminal on one net and netgen drops them
       from the comparison.
     - medium
     - The device count check (``make check-devices``, moonlit/checks/devicecount.py)
       counts the drawn devices of each kind, dummies included, against each
       cell's netlist. The row primitives:lvs:dummies of signoff/pending,
       whose reason starts with 'tool:', records the gap in LVS.
     - tests/test_devicecount.py: a dummy removed at either end and one unit
       removed must fail. The dummy_removed_primitive ``[[fault]]`` of
       signoff/primitives.toml draws a string without its last dummy and
       must fail ``make check-devices``.
   * - L4. DRC passes an implant enclosure below the rule
     - The nsdm of nfet_w2_l0p5_f4 moved by 25 nm, so that it encloses the
       diffusion by 0.100 um where nsd.5a asks 0.125 um, passes drc. The
       PDK's KLayout deck has no check of nsd.5a, psd.5a, nsd.5b or psd.5b.
     - low
     - The implant check (``make check-implants``, moonlit/checks/implantcheck.py)
       measures the enclosure of every diff and tap by its implant in every
       built cell. The row primitives:drc:implants of signoff/pending, whose
       reason starts with 'tool:', records the gap in DRC.
     - tests/test_implantcheck.py: 0.120 um fails and 0.125 um passes for
       each of nsd.5a, psd.5a, nsd.5b and psd.5b. The implant_short_primitive
       ``[[fault]]`` draws every MOS implant 25 nm short on one side and must
       fail ``make check-implants``.
   * - L5. The fault build would write over the sizes file it patches
     - If ``make`` regenerated sizes/vref.toml from the design code, a
       fault's copy would get the healthy counts back, and segment_short and
       miller_half would never be caught.
     - high
     - The design code writes build/sizes/vref.toml, a test compares it with
       the committed file, and ``make`` only reads the committed one.
     - ``make sizes`` writes build/sizes/vref.toml, no rule of the build
       writes sizes/vref.toml, and tests/test_sizing.py holds the committed
       file equal to a fresh run of the design code and checks the Makefile
       (step 6a). Both sizes-file faults are ``[[fault]]`` entries of
       signoff/vref.toml, built by ``make schematics`` in the fault's copy and
       caught on the schematic (step 6b). On the layout (step 9), not built yet.
   * - L6. Drawn schematics would not follow the sizes file
     - With Cc typed into the buffer schematic, miller_half.patch leaves the
       netlisted vref_buffer_p at about 2.0 pF and the phase margin at about
       61 deg, so the fault is missed.
     - high
     - ``make`` writes a parameter include from the sizes file, and every
       schematic other than the generated ladder takes its sizes from it.
     - tests/test_vref_schematic.py evaluates every device of the netlisted
       schematics with the include's parameters and holds it to its group of the
       sizes file, with every group drawn as often as the design has it; a
       changed size, a device of no group and a group left out must fail. The
       miller_half ``[[fault]]`` (Cc of vref_buffer_p halved in the sizes file)
       must fail phase_margin_vrefp on the schematic (step 6b).
   * - L7. A bias that never restarts after pd is invisible
     - Under pd nothing drives the outputs, which hold their value on 10 pF
       (0.4 mV of droop in 50 us at ff, 105 C). If start-up fails after a
       release, both outputs still read within 1 mV and startup_pd passes.
     - high
     - pd also pulls each buffer's output to a rail, and a planted patch
       that disables the start-up branch must fail the start-up rows. The
       outputs are not pulled to the rails today, because each output
       stage's gate floats under pd and the stage stays on.
     - startup_off.patch (step 6b on the schematic, step 9 on the layout),
       not built yet.
   * - L8. The start-up rows compared against ideal code values
     - Quantisation, off-gate leakage and the systematic budget each exceed
       1 mV per output, so a design meeting every gain row would miss both
       start-up rows.
     - medium
     - Each output is measured against its own settled value at the end of a
       long hold in the same run.
     - The startup testbench (step 6b), not built yet.
   * - L9. The slowest settling case is outside CI
     - The study's worst settling, 15.3 us for vrefn, is at fs, -40 C,
       1.98 V, which no locked corner covers.
     - low
     - An own settling row for both outputs at fs_n40C_1v62_rchigh with its
       supply at 1.98 V.
     - That row in signoff/vref.toml (step 6b), not built yet.
   * - L10. The decoder has no power-down input
     - At code 000 with pd high, a NOR3 of the three address lines still
       raises sel0, so one select is wrong at every code and corner and the
       addressed gate stays on in power-down.
     - high
     - Eight NOR4 gates of pd and the address lines, an inverter after each
       for sel_b, and one inverter for pd_b.
     - The decoder schematic (xschem/vref_decoder.sch) is drawn with the NOR4
       gates, and tests/test_decoder_schematic.py runs all eight codes with pd
       low and high at tt, with a planted swap of two address lines
       (tests/faults/decoder_address_swapped.patch) that must fail (step 6b).
       The decoder testbench at every locked corner, own row of wrong selects
       at 0 (step 7b), not built yet.
   * - L11. The multiplexer's drive is weakest at the bottom of the p range
     - Code 7 at 1.62 V puts the tap at 0.99 V. The pfet has 0.99 V of Vsg
       with 0.63 V of back bias and the nfet 0.63 V of Vgs, so Ron of a
       1/0.15 gate is 529 kohm at sf and -40 C, and a Ron row taken from the
       plan's "7 to 90 kohm" fails.
     - medium
     - The sizing code sizes the p multiplexer's pfet from that case, and the
       own Ron row is 300 kohm at every corner.
     - The multiplexer testbench at the top and bottom of each range at every
       locked corner (step 7b), not built yet.
   * - L12. Monte Carlo limits inside the 40-run scatter
     - The ladder's hand 3 sigma at code 7 is 0.0737 dB with N = 464, and a
       sigma from 40 runs has an 11 % standard error, so a ladder row at
       0.08 dB fails about one healthy seed in five. Two buffer offsets of
       1.3 mV give 0.133 dB on 0.362 V, not the 0.12 dB of the budget.
     - medium
     - The ladder's Monte Carlo row is 1.3 times the sizing code's hand
       3 sigma, and the sizing code holds the hand value within 0.08 dB. The
       gain budget reads 0.133 dB for the offsets and 0.215 dB in total.
     - The ladder testbench (step 7a), not built yet. moonlit/vref/ladder.py
       refuses counts whose hand 3 sigma passes 0.08 dB (0.072 dB at code 7
       for N = 464, with the unit's heads), and the sizing code's prediction
       of the gain Monte Carlo rows adds both buffers' offsets (1.80 and
       1.78 mV sigma) to it, 0.212 dB with the systematic error (step 6a).
   * - L13. Nothing checks the point-symmetric ladder placement
     - A linear gradient cancels in every D(k)/N only when the placement is
       point-symmetric, but no simulation sees positions. A placement with an
       even number of rows moves Vdiff by 0.002 to 0.007 dB at 1 % per
       100 um, and nothing would fail.
     - low
     - A test on the built GDS that the centres of units i and N-1-i sum to
       twice the array's centre on the 5 nm grid, and a gradient study against
       a raster in one direction.
     - That test (step 7a), not built yet.
   * - L14. A shorted ladder unit passes LVS
     - LVS merges series units and allows 1 %, so one unit shorted in the
       104-unit middle segment or a 116-unit spacer passes. A short in the top
       spacer moves code 7 by +0.050 dB, which the 0.06 dB nominal gain row
       does not catch.
     - low
     - None in the layout. The ladder's own systematic row (quantisation plus
       0.005 dB, about 0.040 dB) fails it.
     - The ladder testbench's systematic rows at every locked corner
       (step 7a), not built yet.
   * - L15. Large matched cells fail latch-up
     - ``diff_pair("nfet", w=6.5, l=0.5, units=2, fingers=8,
       pattern="AB/BA", dummies=1)``, 31.6 by 35.1 um, had diffusion more than
       15 um from its only tap, the outer ring, and Magic's full rules failed
       LU.2 (LU.3 for pfets). One-row cells failed from w = 26 um.
     - medium
     - A cell whose ring cannot tap every diffusion within 14 um gets tap
       strips across it, joined to the ring, between groups of unit slots
       that mirror each other about the centre. A unit too long to sit between
       two strips is refused with LU.2 or LU.3 named.
     - tests/test_matched.py: five tall pairs must have every diffusion within
       14.9 um of a contacted tap and more than one ring hole, and a unit just
       past the reach is refused. npair_w6p5_l0p5_cross, ppair_w6p5_l0p5_cross
       (104 um a side) and pmirror_w26_l0p5_1to2 are signed off in
       signoff/primitives.toml, whose drc runs Magic's full rules.
   * - L16. The vrefp buffer's sizes cannot be drawn as matched cells
     - The sizing gave the vrefp input pair six 4/1 um fingers a side and each
       folding source thirteen 2/4 um fingers. ``diff_pair("nfet", w=4, l=1,
       units=2, fingers=3)`` is refused (odd fingers), and so is ``mirror("pfet",
       w=2, l=4, ratios=[4, 13, 13], fingers=2)`` (two odd counts in one row).
       Drawn as loose devices the pair and sources would carry gradient offsets
       that the hand sigma does not hold.
     - high
     - Every group whose mismatch sets an offset, a ratio or a gain is one cell
       of the library, and the sizes file names each with its generator and
       arguments (moonlit/vref/sizes.py, moonlit/vref/blocks.py). The sizing
       states each group by its devices' fingers and takes the least-scaled
       call that the generator itself draws. The vrefp pair is now eight
       fingers a side and its pfet group [4, 12, 12, 2] fingers.
     - tests/test_groups.py builds every group of the sizes with its generator
       and compares W, L and fingers of each drawn device with the sizing's
       device. A group that no scale can draw is refused with the generator's
       own message. The schematics place each matched group as one instance of
       its primitive's symbol, whose subcircuit the generator draws from the
       sizes file (build/xschem/vref_sizes.spice), and
       tests/test_vref_schematic.py holds every schematic device to the file.
   * - L17. The hand loop model reads the hot corners high
     - The review's second simulation of the earlier sizes gave up to 8 deg
       less than the margin table at the hot corners. Our own flat netlist of
       the same sizes, which follows the design notes, gave up to 1.9 deg less,
       and the model left out the input's tap, which costs 2.6 deg there.
     - high
     - The loop model now solves the second stage with Rz and Cc as a circuit,
       and holds the non-inverting input's pole on its tap, the pair's common
       source and each device's cdg/gm delay, which the MOS tables now carry.
       It is compared with a flat netlist of the kit's devices
       (moonlit/vref/flatsim.py, Tian's probe into 10 pF) at every locked
       corner, with and without the resistor body's temperature coefficients,
       and holds within 2 deg. Cc and Rz are chosen for 62 deg in the hand
       model (60 deg and the model's tolerance) at every corner and crossing.
     - tests/test_flatsim.py compares the hand margin with the flat netlist at
       ff_105C_1v98_rclow, code 7, within 2 deg, and checks Tian's probe
       against the hand calculation of a simple loop. The loop bench on the
       schematic judges both phase-margin rows at every locked corner (65.0 deg
       for vrefp at ff_n40C_1v98_rclow and 65.4 deg for vrefn at
       sf_105C_1v98_rclow in ``signoff run signoff/vref.toml`` on the schematics of a17e6bd), and
       tests/test_vref_schematic.py holds it at tt within 0.5 deg of a loop
       broken by a large inductor and capacitor and within 2 deg of the hand
       model (step 6b). On the extracted cells, not built yet (steps 8b and 8c).
   * - L18. Mirror groups with an odd finger count, or two lengths, pass the count rule
     - The vrefp nfet group (5, 6, 2 and 2 fingers of 2/4 um) has one odd count
       but no mirror call draws it, and the 2/1 um sink cannot share a cell
       with its 2/4 um diode. Rounding bias_n alone breaks a binding row.
     - high
     - The sizing calls the generators' own checks and scales a whole group,
       so the group is drawn as ``mirror("nfet", w=2, l=4, ratios=[5, 6, 2,
       2], fingers=2)``, ten, twelve, four and four fingers. One group holds
       one device type, and a device of another length is a single MOS cell
       whose current is a design ratio.
     - tests/test_groups.py, and the sizing's refusal of a group of two types.
   * - L19. Two ratio-setting groups have no generator
     - The bias's core_n and core_nk set the current through ln 8 with
       different sources, which no generator draws, and the vrefn buffer's
       pfet diode and tail were in no group.
     - low
     - The vrefn pfet diode and tail are now ``mirror("pfet", w=2, l=4,
       ratios=[2, 6], fingers=2)``. core_n and core_nk stay single cells
       until the pair with separate sources of step 8a.
     - tests/test_groups.py for the vrefn group. The bias cell's layout and
       its Monte Carlo current row (step 8a), not built yet.
   * - L20. No step runs start-up on the extracted reference
     - startup_off was placed in step 8a, when only vref_bias is extracted,
       and steps 9a and 9b named only the locked rows.
     - medium
     - An own start-up row of vref_bias in step 8a, and startup_ramp and
       startup_pd on the extracted vref in step 9a, with startup_off named
       again.
     - Not built yet (steps 8a and 9a).
   * - L21. The worst hand case lies at a crossing
     - Over the crossings of process, supply, temperature and the resistor
       and capacitor corners the vrefn margin was lowest at sf, 105 C,
       1.62 V, res high, cap low, below every locked corner.
     - medium
     - The sizing holds its phase-margin goal, the settling row and the
       saturation of every device at every crossing of process tt, ss, ff,
       sf, fs, -40, 27 and 105 C, 1.62, 1.80 and 1.98 V and the resistor and
       capacitor corners low and high (moonlit/vref/corners.py), with and
       without the resistor body's coefficients, and prints each as a row of
       its own.
     - tests/test_sizing.py refuses sizes that miss an own row. The crossing
       runs of each block's shortest bench, not run yet (repairs issue of the
       crossings, steps 8a to 9a).
