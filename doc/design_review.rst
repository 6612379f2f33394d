Design review
=============

The plan's review, made before any design work, found seven faults in it
(findings R1 to R7), and the plan now carries a fix for each. The table below
gives the case that fails without the fix, the fix itself and the test or run
that is meant to catch the fault if it returns. Step numbers are those of the
plan's order of work. Steps 1 to 3 are built, so most of these tests are still
to be written, and each of them is marked with the step that builds it.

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
       loop bench then prints no phase margin, both phase-margin rows fail at
       every corner, and the miller_half fault can never turn a passing row
       into a failing one.
     - high
     - Each buffer is a separate cell (vref_buffer_p, vref_buffer_n) with an
       inn port. Both cells are listed in signoff/vref.toml, extracted alone
       and placed unchanged in vref. The probe sits between out and inn, with
       10 pF on out and the input fed from the code 0 and code 7 tap voltages
       through the tap resistance.
     - The loop bench on both extracted buffer cells at every locked corner,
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
     - The nominal rows are in the locked limits. The gain bench that prints
       them is not built yet (step 6 on the schematic, step 9 extracted). The
       ladder test that the chosen counts move some code by at least 0.12 dB
       under the fault is not built yet (step 6). The segment_short
       ``[[fault]]`` entry is not built yet (step 9).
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
     - A sizing test of the headroom check, in which a case just past 4 UT
       must fail, not built yet (step 6). The gain and settle benches at
       ss_n40C_1v62_rchigh, sf_n40C_1v62_rchigh and fs_n40C_1v62_rchigh, not
       built yet (steps 6 and 9). The crossing run, not built yet (step 10).
   * - R4. Ring check misses a removed inner ring and rejects shared rings
     - A rule of exactly one hole per merged ring shape rejects good layouts
       (two rings sharing a side, a tap strip joined to a ring). It also
       passes an nfet whose p-tap ring was removed, because the device still
       lies inside the block's outer ring.
     - medium
     - Every hole of the merged tap shape of one type counts as a ring. Each
       device must lie in the innermost hole of its type that contains it,
       with the ring's inner edge within a set distance of the device group.
     - moonlit/ringcheck.py with its tests in tests/test_ringcheck.py: an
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
     - A sizing test that compares the predicted gm of one device with an
       ngspice .op of the same device, close enough to catch a factor of two,
       not built yet (step 6). The loop bench at every locked corner, not
       built yet (steps 8 and 9).
   * - R6. vrefn buffer misses the settling row at the slow corner
     - At ss_n40C_1v62_rchigh the vrefn pfet input gives only 1.20 to 1.50 uS
       at 57 nA, against the 2.2 uS that a shared Cc assumed. Slewing 0.224 V
       into 3.41 pF takes 6.7 us and the linear part a further 15.3 us, so
       the step settles in 20.3 to 23.7 us against the 20 us limit.
     - medium
     - Each buffer has a Cc chosen from its own gm1 for the same time
       constant as vrefp (about 1.8 pF for vrefn). The settling budget is
       worked for each buffer at the slow corner.
     - The settle bench at ss_n40C_1v62_rchigh for both outputs, not built
       yet (step 9). A sizing test that the predicted settling time at that
       corner is below the limit, not built yet (step 6).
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
a bench of its own.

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
     - The tgate bench of signoff/primitives.toml sweeps the input from
       0.25 VDD to 0.75 VDD on the extracted gate. Its worst point is mid-rail,
       where neither device has strong drive, so the gate of the multiplexer
       was widened to two 2.5 um fingers of each type to hold the
       tgate_ron_kohm row (400 kohm) at ss_n40C_1v62_rchigh. The 7 to
       90 kohm of the plan holds only inside each multiplexer's own range.
       The settle bench is not built yet (step 6 on the schematic, step 9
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
     - The powerdown bench against the powerdown_current row at the ff,
       105 C corners, not built yet (step 6 on the schematic, step 9
       extracted).

Second review of the plan
-------------------------

A second read of the plan gave two more cases. Both concern parts of vref that
are not drawn yet, so neither could be simulated. Each stands in
signoff/pending until its bench exists.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 25 40 35

   * - Case
     - Rule for the part
     - Coverage
   * - No bench starts the bias from zero current
     - The beta-multiplier has a second stable state at zero current, and an
       operating point can land on the live state without the start-up
       branch. A transient bench on the extracted vref must ramp VDD from
       discharged nodes, then assert and release pd, at every corner and at
       1.62 V and -40 C, and both outputs must reach their code values
       within a stated time.
     - vref:spec:startup_us in signoff/pending, not built yet (steps 8
       and 9).
   * - The loop bench does not use the reference's own bias
     - With a fixed 100 nA in the loop bench, the bias of vref at ff, 105 C,
       res low (about 1.8 times that) is missed. gm1 follows the current in
       weak inversion but gm2 of the moderately inverted second stage does
       not, and the phase margin in vref reads about 3 deg below the bench.
       The bias generator is a signed-off cell of its own, extracted, and it
       drives ibias in the loop bench at the same corner.
     - vref:spec:phase_margin_vrefp in signoff/pending, not built yet
       (step 8).

