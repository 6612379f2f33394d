Design of the reference
=======================

The reference divides VDD with one string of identical res_xhigh_po units, tapped
symmetrically about VDD/2. For gain code k, tap p(k) drives the vrefp buffer and its
mirror image n(k) the vrefn buffer, so Vdiff(k) = VDD D(k)/N, where D(k) units lie
between the two taps of a string of N. Only ratios of identical units set the gain. A
beta-multiplier bias on the same units feeds both two-stage Miller buffers, and one pd
input turns the string, the bias and the buffers off.

Every size of the reference comes from two modules. moonlit/vref/ladder.py chooses the
unit counts of the string, and moonlit/vref/sizing.py sizes the bias, both buffers and
the string's power-down switches by hand equations, with gm/Id, gds, threshold and gate
capacitance read from tables of the kit's models. Their result is the committed file
sizes/vref.toml, which the schematics and the layout generators read. The build never
writes that file. ``make sizes`` writes the design code's result into build/sizes, and a
test holds the committed file equal to it, so a planted patch of the sizes file stays in
force through the build (finding L5 of the design review).

The figures on this page come from ``python -m moonlit.vref.ladder`` and
``python -m moonlit.vref.sizing``, and each table names the commit it was made at.
They are hand predictions. The rows of the specification are judged by ``signoff`` on
the schematic (step 6b) and on the extracted layout (step 9).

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

The bias
--------

The bias is a beta multiplier. A diode nfet (core_n, one 2/4 um finger) and an nfet of
eight such fingers (core_nk) carry equal currents through a pfet mirror (core_p), and
core_nk's source returns to VSS through 81 series units (0.74 Mohm). In weak inversion
the current would be n UT ln(8)/R, 130 nA at tt. The nfets run in moderate inversion
at this density, and core_nk sits 74 mV above the substrate, so the sizing solves
Vgs(core_n) = Vgs(core_nk) + I R from the tables instead, with the back bias and each
device's Vds. That gives 99.8 nA at tt. Two more pfets of core_p's size (out_p) feed the
ibias port of each buffer.

The resistor's temperature coefficients move the bias, and ngspice drops them, because
the body of res_xhigh_po is an equation in the kit. The sizing therefore applies the model
card's tc1 and tc2 to every resistor unit (about +16 % at -40 C and -18 % at 105 C). With
them the bias is 1.79 times its typical value at ff, 105 C, 1.98 V, res low, and 0.57 times
at ss, -40 C, 1.62 V, res high, as the plan expects. Without them, as the schematic
simulates, the first ratio is only 1.49, so signoff's hot figures are optimistic for
current and phase margin (finding L2).

Start-up uses a latch, so that it draws no current once the loop is up:

- start_inject pulls the pfet mirror's gate down while the latch node st is high, in
  series with start_enable, which pd_b turns off during power-down.
- start_reset, an nfet of eight core_n fingers on the nfet mirror's gate, pulls st low
  once the bias runs, and an inverter of st turns the weak hold stack off (six 0.5/20 um
  pfets in series, start_hold), so the latch stays reset.
- start_set pulls st high while pd is asserted, so every release starts the bias again.

The sizing holds the injection above ten times the bias current, and the reset current
at the live bias above twice the hold stack's, at every corner (at least 102 and 3.0).
The latch's state at power-up is not a DC property, so only the startup testbench of step
6b can show that a VDD ramp sets it (finding L1).

pd pulls the nfet mirror's gate to VSS and the pfet mirror's gate to VDD, through
0.5/1 um devices and an inverter of the bias's own.

The buffers
-----------

Both buffers are two-stage Miller amplifiers in unity gain. Their first-stage currents
follow ibias through finger ratios, so gm1 and gm2 follow the bias resistor, and each
Rz, drawn from the same units, follows 1/gm2.

The vrefp buffer takes inputs from 0.61 VDD to 0.75 VDD. Its nfet pair (input, six 4/1 um
fingers a side) folds into pfet sources (source, 130 nA each), and pfet cascodes
(cascode_p) feed a wide-swing nfet cascode mirror (mirror_n and cascode_n). A plain pfet
mirror load would leave the pair's drains below its sources at 1.62 V and -40 C
(finding R3). The cascode gates come from a long narrow diode of each kind (bias_cp,
bias_cn), whose higher current density sets the folding sources' and the bottom mirror's
Vds a few UT above saturation. The second stage is a pfet common source (stage, ten 4/0.5 um
fingers) on an nfet sink (sink) of 0.83 uA.

The vrefn buffer takes inputs from 0.25 VDD to 0.39 VDD. Its pfet pair (input, twelve
5/0.5 um fingers a side, in its own n-well tied to its source) is short and wide, in weak
inversion, so that its tail keeps its Vds at code 111 and 1.62 V. An nfet mirror (mirror_n)
loads it, and an nfet common source (stage) on a pfet load drives the output. The sizing
chooses the stage's fingers so that its Vgs equals the mirror's at tt, which leaves at most
0.11 mV of systematic offset over the corners.

.. include:: rows/vref_devices.rst

Each Miller capacitor is made of 10 um square cap_mim_m3_1 units. The sizing takes the
fewest units that give 60 deg at every corner, five above the row, with Rz at 2/gm2 at
tt, which puts the zero of Cc in the left half plane at gm2/Cc. That gives 11 units
(2.27 pF) and 15 resistor units (137 kohm) for vrefp, and 9 units (1.85 pF) and 11 units
(101 kohm) for vrefn. An Rz of (1 + CL/Cc)/gm2 would cancel the output pole with half
the capacitor, but it relies on the 10 pF load, which a column line only approximates,
and it takes about a hundred resistor units.

.. include:: rows/vref_loops.rst

The loop gain of each buffer is built from its dominant Miller pole, the output pole
gm2 Cc/(C1 CL + Cc (C1 + CL)), the pole of Rz on the first stage's output, the pole of
each folding node, the mirror's pole-zero doublet and the zero of Cc and Rz. The phase
margin is read at the crossover of that function, at codes 000 and 111 and at every
corner, with the capacitor-low corners' smaller Cc. Settling is slewing at the tail
current over Cc (or at the second stage's fixed current into the load, on the edge that
it drives), until the error is I_tail/gm1, and then linear settling to 1 mV with the
loop's time constant and the tap's input RC, with the multiplexer at its row's 300 kohm.

Margins
-------

.. include:: rows/vref_margins.rst

The sizing refuses to write sizes that miss any binding row, a device out of saturation
(Vds above 4 UT, or Vov above weak inversion) at codes 000 and 111 at any corner, or either
start-up ratio. It also checks that the miller_half fault, Cc halved, takes the phase
margin below 55 deg at tt.

The plan's schematic study reached 61.0 deg, 15.3 us and 4.4 uA for the buffers and the
bias at its worst corners. The predictions do not beat it:

- The phase margins are 60.9 and 60.2 deg, because the sizing stops at the fewest units
  that give 60 deg, which keeps settling short, and its loop model holds the folding
  node's pole and the mirror's doublet at every corner.
- Settling takes 16.9 and 16.5 us. The prediction adds the slewing and the linear parts,
  takes the tap's input RC with the multiplexer at its 300 kohm row limit, and the second
  stages run at 0.83 uA rather than the study's 1.0 uA, to hold the supply row.
- The buffers and the bias take 4.86 uA at ff, 105 C, 1.98 V, res low (2.41, 2.09 and
  0.36 uA), with the string 0.66 uA and the decoder's budget 0.05 uA, for 5.57 uA in all.
  The cascode gates of the vrefp buffer cost three bias branches, and the bias is applied
  its model card's temperature coefficients, which the study also did.

The noise stretch rows are missed in the prediction at vrefp: 113 uVrms at ss, 105 C,
1.62 V (100 uVrms at tt), against 100 uVrms, and 93 uVrms at vrefn. The tap and the
multiplexer give about 42 uVrms, as the plan expects. The plan left out the buffers'
loads, and each of them, in weak inversion like its pair, adds about as much as the pair:
58 uVrms from the vrefp buffer's nfet mirror, 38 uVrms from its folding sources and
59 uVrms from its pair, at tt. The noise is mostly thermal at these currents, so more
fingers at the same current do not lower it (eight-finger pairs and mirrors gave
108 uVrms). Loads in strong inversion would, but the folding sources have only 0.15 V of
Vds, and more current would take the supply row's margin. The noise rows are stretch
rows, so the sizes are written, and the noise testbench of step 6b will judge them.

What the prediction leaves out:

- The noise prediction takes each device's gate-referred noise from 1 Hz to 100 kHz
  unshaped by the loop, which crosses over near 110 kHz, so it errs high for the white part.
- The decoder leaks its budget of 0.05 uA in the supply figure, and 20 off gates of
  0.5/1 um devices in the power-down figure, until step 7b draws it.
- The area is a coarse sum of device, resistor and capacitor areas with rings, times 1.5.
- Each buffer's offset sigma (1.80 and 1.78 mV at tt) counts the pair, the sources and the
  mirrors. With the string's 0.072 dB it gives 0.179 dB of 3 sigma at code 111, and 0.212 dB
  with the systematic error, against 0.25 dB.

The MOS tables
--------------

``python -m moonlit.vref.mostables`` sweeps each device type of the design in gate
voltage with ngspice at the process and temperature of every locked corner, with the
pfet in source-referred magnitudes, and writes moonlit/vref/data/nfet_01v8.csv and
pfet_01v8.csv (a type is a finger width and length). The sizing reads only those tables.
It interpolates the log of the current and the ratios gm/Id and gds/Id in vgs, and the
figures in back bias between the swept values, and it moves the current by gds/Id from
the swept 0.6 V of Vds. A size outside the tables is refused.

``python -m moonlit.vref.mosnoise`` biases each pair and load type at five currents a
finger (2 to 50 nA), with the gate voltage of the MOS tables, and writes the gate-referred
noise power from 1 Hz to 100 kHz that ngspice's .noise gives, thermal and flicker, into
moonlit/vref/data/noise_01v8.csv. The sizing interpolates it in the log of the current.
