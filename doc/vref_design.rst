Design of the reference
=======================

The reference divides VDD with one string of identical res_xhigh_po units, tapped
symmetrically about VDD/2. For gain code k, tap p(k) drives the vrefp buffer and its
mirror image n(k) the vrefn buffer, so Vdiff(k) = VDD D(k)/N, where D(k) units lie
between the two taps of a string of N. Only ratios of identical units set the gain. A
beta-multiplier bias on the same units feeds both two-stage Miller buffers. One pd input
turns off the string, the bias and the buffers' first stages, but the output stages stay
on, so the power-down row fails on the schematic.

Every size of the reference comes from the design code in moonlit/vref. ladder.py
chooses the unit counts of the string. sizing.py chooses the counts of the bias, both
buffers and the string's power-down switches by hand equations, with gm/Id, gds,
threshold, gate capacitance and cdg read from tables of the kit's models, and writes
them into sizes/vref.toml. The hand model is split by part:

=================  ================================================================
Module             Contents
=================  ================================================================
corners.py         the locked corners and the limits, read from the locked limits file
                   by row name, and every crossing of the ranges
sizes.py           the sizes file as groups of the library's generators, and its reader
blocks.py          the groups of the bias and both buffers, drawn by the generators
operating.py       device operating points from the MOS tables, resistor and MIM units
bias.py            the beta multiplier, its outputs and its start-up latch
buffers.py         both buffers' operating points, gains, poles and offsets
loop.py            loop gain, phase margin, settling and noise
margins.py         the margin table
flatsim.py         the flat netlist of the kit's devices, the second simulation
=================  ================================================================

The build never writes sizes/vref.toml. ``make sizes`` writes the design code's result
into build/sizes, and a test holds the committed file equal to it, so a planted patch of
the sizes file stays in force through the build (finding L5 of the design review).

The figures on this page come from ``python -m moonlit.vref.ladder``,
``python -m moonlit.vref.sizing`` and ``python -m moonlit.vref.flatsim``, and each table
names the commit it was made at. The rows of the specification are judged by
``signoff`` on the schematic (step 6b) and on the extracted layout (step 9).

The ladder
----------

The published ladder is recomputed first from Table 1 of "A Programmable Voltage
Reference Design" (3.3 V, 27 C). ``python -m moonlit.vref.paper`` cuts Tables 1 to 3 out
of the paper's text into moonlit/vref/data/paper_tables.csv, so no figure is typed in. Every
code of Table 1 lies within +0.0167 dB of -k dB (code 111 is the worst), inside the
plan's 0.02 dB, and Tables 2 and 3 agree to +0.0164 and +0.0141 dB.

.. include:: rows/vref_published.rst

At 1.8 V the taps are p(k) = 0.5 + 0.25 10^(-k/20) and n(k) = 1 - p(k). Symmetry makes
every D(k) the middle count plus twice the segments above it, so every D(k) has the
parity of N, and the least error of each code is the nearest count of that parity. The
search takes every N up to 500 and keeps the one with the least worst-code error among
those on which a segment two units short still moves some code by at least 0.12 dB, twice
the 0.06 dB nominal gain row (finding R2). It picks N = 464:

==============  =====  ==================================
Segment          Units  Taps
==============  =====  ==================================
top spacer        116  VDD (through its switch) to p0
p0 to p7           13, 11, 10, 9, 8, 7, 6
middle            104  p7 to n7
n7 to n0           6, 7, 8, 9, 10, 11, 13
bottom spacer     116  n0 to VSS (through its switch)
==============  =====  ==================================

.. include:: rows/vref_string.rst

The worst quantisation error is -0.0324 dB at code 001, inside the 0.035 dB of the gain
budget. With the middle segment two units short, code 111 moves by -0.131 dB, which is
the catch margin, so the segment_short fault fails gain_k7_nominal whatever the rest of
the systematic error. The unit is 0.69 um by 2.9 um (9.15 kohm at the nominal corner,
3.2 % sigma with its heads), so the string is 4.24 Mohm and takes 0.42 uA at 1.8 V. The
hand 3 sigma of the string's own Vdiff error is 0.072 dB at code 111, inside the 0.08 dB
string-mismatch budget (finding L12). The tap resistance is 0.80 Mohm at p0 and
1.01 Mohm at p7.

Each end of the string has a power-down switch, a pfet to VDD and an nfet to VSS, so
the string stays symmetric. Both are 4/0.5 um fingers, because a minimum-length pfet
leaks several nA at ff and 105 C. The sizing gives each the fewest fingers that hold its
on-resistance below 0.01 % of the string at every locked corner, with its gate at the
supply: three fingers of nfet and ten of pfet.

The sizes file
--------------

Every group of devices whose mismatch sets an offset, a ratio or a gain is one cell of
the library, placed unchanged in its block: a pair, a mirror, a MIM array or a resistor
string (findings L16, L18 and L19). The sizes file names each group with its generator
and arguments, and ``devices`` names the design's device that each side of a pair, or
each output of a mirror, stands for. A group holds devices of one W and L. The second
stages, cascodes, cascode bias diodes, start-up and power-down devices, and the sinks and
loads of another length that take their gate from a diode are single MOS cells, whose
currents are design ratios rather than matched ones. For example::

    nmirror = { generator = "mirror", kind = "nfet", w = 2.0, l = 4.0, ratios = [5, 6, 2, 2],
                fingers = 2, pattern = "ABBA", dummies = 1,
                devices = ["bias_n", "tail", "branch_p", "branch_cp"] }

is the vrefp buffer's ibias diode (ten fingers) with its tail and two bias branches.

The design code states a group by the fingers of each of its devices and asks the
library's generator itself for a call that draws them (``sizes.drawable``). Where the
generator refuses the counts as they are, every count of the group is multiplied by the
least whole factor that the generator draws, so the group's ratios stay fixed. The
bias's pfet mirror is stated as four devices of two fingers, which one row cannot
centre (four odd unit counts), so it is drawn at twice the fingers. A group that no
factor up to four draws is refused with the generator's own words. The vrefp buffer's
pfet group was thirteen fingers a source on four for its diode, which only four times
the fingers would draw, so it is now twelve on four, and its input pair eight fingers a
side. The schematic, the layout generators and the hand model all read the drawn group.

.. include:: rows/vref_groups.rst

The bias's core_n and core_nk, whose sources differ, are single cells until the pair with
separate sources of step 8a.

The bias
--------

The bias is a beta multiplier. A diode nfet (core_n, one 2/4 um finger) and an nfet of
eight such fingers (core_nk) carry equal currents through a pfet mirror, and core_nk's
source returns to VSS through a string of resistor units. In weak inversion the current
would be n UT ln(8)/R. The nfets run in moderate inversion at this density, and core_nk
sits above the substrate by I R, so the sizing solves Vgs(core_n) = Vgs(core_nk) + I R
from the tables instead, with the back bias and each device's Vds, and takes the number
of units that brings the current nearest 100 nA at tt. The pfet mirror holds the diode,
its mirror into core_n and one output (out_p) for each buffer's ibias.

The resistor's temperature coefficients move the bias, and ngspice drops them, because
the body of res_xhigh_po is an equation in the kit. The sizing therefore applies the model
card's tc1 and tc2 to the body of every resistor unit, and it judges its own goals both
with them and without them, as the schematic simulates (finding L2).

.. include:: rows/vref_bias.rst

Start-up uses a latch, so that it draws no current once the loop is up:

- start_inject pulls the pfet mirror's gate down while the latch node st is high, in
  series with start_enable, which pd_b turns off during power-down.
- start_reset, an nfet of eight core_n fingers on the nfet mirror's gate, pulls st low
  once the bias runs, and an inverter of st turns the weak hold stack off (six 0.5/20 um
  pfets in series, start_hold), so the latch stays reset.
- start_set pulls st high while pd is asserted, so every release starts the bias again.

The sizing holds the injection above ten times the bias current, and the reset current
at the live bias above twice the hold stack's, at every corner and crossing. The latch's
state at power-up is not a DC property, so only the startup testbench of step 6b can show
that a VDD ramp sets it (finding L1).

pd pulls the nfet mirror's gate to VSS and the pfet mirror's gate to VDD, through
0.5/1 um devices and an inverter of the bias's own.

The buffers
-----------

Both buffers are two-stage Miller amplifiers in unity gain. Their first-stage currents
follow ibias through finger ratios, so gm1 and gm2 follow the bias resistor, and each
Rz, drawn from the same units, follows 1/gm2.

The vrefp buffer takes inputs from 0.61 VDD to 0.75 VDD. Its nfet pair (input, 4/1 um
fingers) folds into pfet sources (source), and pfet cascodes (cascode_p) feed a
wide-swing nfet cascode mirror (mirror_n and cascode_n). A plain pfet mirror load would
leave the pair's drains below its sources at 1.62 V and -40 C (finding R3). The cascode
gates come from a long narrow diode of each kind (bias_cp, bias_cn), whose higher
current density sets the folding sources' and the bottom mirror's Vds a few UT above
saturation. The second stage is a pfet common source (stage) on an nfet sink (sink).

The vrefn buffer takes inputs from 0.25 VDD to 0.39 VDD. Its pfet pair (input, 5/0.5 um
fingers, in its own n-well tied to its source) is short and wide, in weak inversion, so
that its tail keeps its Vds at code 111 and 1.62 V. An nfet mirror (mirror_n) loads it,
and an nfet common source (stage) on a pfet load drives the output. The sizing chooses
the stage's fingers so that its Vgs equals the mirror's at tt, which leaves the least
systematic offset.

.. include:: rows/vref_devices.rst

The loop
--------

The loop gain of each buffer is solved as a small circuit. The second stage and its
compensation are three nodes: the first stage's output with its conductance and its
capacitance C1, the node between Rz and Cc, and the output with the second stage's
gm2, its conductance and the 10 pF load. The first stage drives it with gm1, half of it
straight to the output node and half through its mirror, whose diode node is a pole of
its own. Above 2 gm1 over the capacitance of the pair's common source, that node stops
following the input and the drive moves onto the mirrored half. The vrefp buffer's
folding nodes add a pole each. The non-inverting input hangs on its tap and the
multiplexer (the tap's Thevenin resistance and 300 kohm), and the pair's common source
drives it through the gate capacitance, which takes back part of the drive above
1/(R Cgg/2). Every device in the path delays its drain current by its cdg/gm, the
transcapacitance of the kit's charge model, which in these long devices in weak
inversion is tens of ns.

The model was first a product of separate poles and zeros. In study runs of the flat
netlist below, outside CI and not kept, it read the sizes of commit 0b8bc3b up to 1.9 deg
high, because it left out the input's tap (2.6 deg at ff, 105 C, 1.98 V) and the cdg
delays, and for an Rz of about 50 units its separate pole of Rz read up to 3 deg low. Each of these was added until the model held within 2 deg of the
flat netlist at every locked corner and code, with the resistor body's coefficients and
without (finding L17).

.. include:: rows/vref_loops.rst

Each Miller capacitor is a mim_array of 10 um square cap_mim_m3_1 units, and each Rz a
string of resistor units. The sizing tries every Cc from two units up and, for each, the
least Rz from 2/gm2 at tt that gives 62 deg at every locked corner and every crossing of
the ranges, with and without the resistor body's coefficients. That is the plan's 60 deg
with the model's 2 deg of tolerance on top, so that the simulated margin holds 60 deg.
Rz stops at (1 + CL/Cc)/gm2, which puts the zero of Cc on the output pole, because a zero
below it would leave a slow pole-zero pair in the step response. Of the pairs that hold
the goal, and that the miller_half fault (Cc halved) still takes 3 deg below the 55 deg
row at tt, it keeps the one of least settling. Each buffer ends on a small Cc with the
zero of Rz near its output pole (the loops table above), which settles faster than a
larger Cc and less Rz would.

Settling is slewing, then linear settling to 1 mV with the loop's time constant and the
tap's input RC. The output slews at the tail current over Cc, and on the edge that the
second stage's own current source drives (vrefp falling, vrefn rising) also at that
current into the load and Cc. The first stage must then feed Cc's current while it holds
the second stage off, so the two limits act together, and the model takes their smooth
minimum.

Margins
-------

.. include:: rows/vref_margins.rst

The sizing refuses to write sizes that miss any binding row, a device out of saturation
(Vds above 4 UT, or Vov above weak inversion) at codes 000 and 111 at any corner or
crossing, the phase-margin goal or the settling row at any crossing, or either start-up
ratio. It also checks that the miller_half fault takes the phase margin below 55 deg at
tt. The rows named "every corner and crossing" and "every crossing" are the sizing's own
and run over the 180 crossings of process tt, ss, ff, sf and fs, -40, 27 and 105 C, 1.62,
1.80 and 1.98 V and the resistor and capacitor corners low and high (finding L21).

The noise stretch rows are missed in the prediction at vrefp. The tap and the multiplexer
give about as much as the plan expects, but the plan left out the buffers' loads, and
each of them, in weak inversion like its pair, adds about as much as the pair. The noise
is mostly thermal at these currents, so more fingers at the same current do not lower
it. Loads in strong inversion would, but the folding sources have only about 0.15 V of
Vds, and more current would take the supply row's margin. The noise rows are stretch
rows, so the sizes are written, and the noise testbench of step 6b will judge them.

.. include:: rows/vref_noise.rst

What the prediction leaves out:

- Each device's noise is integrated to 100 kHz unshaped by the loop, so the noise errs
  high for its white part.
- The decoder leaks its budget of 0.05 uA in the supply figure, and 20 off gates of
  0.5/1 um devices in the power-down figure, until step 7b draws it.
- The power-down figure counts only devices that are off, and leaves out the buffers'
  output stages, which stay on under pd.
- The gain Monte Carlo is predicted at tt, 27 C and 1.8 V only. On the schematic,
  gain_k7_mc fails at -40 C and 1.62 V at ss, sf and fs.
- The area is a coarse sum of device, resistor and capacitor areas with rings, times 1.5.
- The settling model reads the flat netlist's vrefp settling about a quarter short at the
  slow corners, because it leaves out the overshoot after the slew.

The second simulation
---------------------

``python -m moonlit.vref.flatsim`` types a flat netlist of the kit's devices from the
sizes file, one instance a finger and a unit, with Magic's diffusion areas for an inner
finger: the string with its switches, the bias with its start-up latch, both buffers
with their Miller capacitors and nulling resistors, and a 300 kohm switch from each tap
for each multiplexer. At every locked corner and the settling row's own corner it runs
the loop of both buffers with Tian's probe into 10 pF at codes 000 and 111, a transient
of a 000 to 111 step and back, and the operating point at both codes, once as ngspice
simulates the resistors and once with the body of every bias and Rz unit scaled by the
model card's temperature factor. It writes doc/rows/vref_simulated.csv (about 30 minutes
on six cores), which the margin table above reads for its simulated column.

.. include:: rows/vref_simulated.rst

The MOS tables
--------------

``python -m moonlit.vref.mostables`` sweeps each device type of the design in gate
voltage with ngspice at every crossing of process and temperature, with the pfet in
source-referred magnitudes, and writes moonlit/vref/data/nfet_01v8.csv and
pfet_01v8.csv (a type is a finger width and length). The sizing reads only those tables.
It interpolates the log of the current, the ratios gm/Id and gds/Id and the threshold,
cgg and cdg in vgs, the figures in back bias between the swept values, and it moves the
current by gds/Id from the swept 0.6 V of Vds. A size outside the tables is refused.

``python -m moonlit.vref.mosnoise`` biases each pair and load type at five currents a
finger (2 to 50 nA), with the gate voltage of the MOS tables, and writes the gate-referred
noise power from 1 Hz to 100 kHz that ngspice's .noise gives, thermal and flicker, into
moonlit/vref/data/noise_01v8.csv. The sizing interpolates it in the log of the current.
