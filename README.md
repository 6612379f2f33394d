# moonlit-ladder

moonlit is a Python library of layout primitives for the sky130A process, drawn with
klayout.db. Each primitive is one function that returns a `Cell` holding both its
layout and its SPICE subcircuit, so the GDS and the netlist that LVS compares come
from the same call. Its first user is a programmable vrefp/vrefn reference that sets
the range of a column ADC.

The library holds the res_xhigh_po unit array with end dummies inside a closed
p-tap ring, nfet_01v8 and pfet_01v8 with fingers (each in a p-tap ring or an n-well
ring with a closed n-tap), the transmission gate with its optional control inverter,
differential pairs and current mirrors of either kind about a common centre, and
cap_mim_m3_1 arrays of one or more capacitors about a common centre. Its datasheet is
doc/primitives.rst. The drawing code lives in moonlit/ and moonlit/primitives, the
layout checks and their GDS reader in moonlit/checks, and the hand models of the
kit's resistors, capacitors, mismatch and model bins in moonlit/models.

| Call | Cell | Pins, in order |
|---|---|---|
| `resistor_array(units, width, length, dummies, connection)` | res_xhigh_po units in a row, dummies on VSS, p-tap ring | t0 ... tN, VSS (string) or a1, b1 ... aN, bN, VSS (independent) |
| `mos.nfet(w, l, fingers, gate)`, `mos.pfet(...)` | one device in its ring | D, G, S, then VSS or VDD |
| `tgate(wn, wp, l, fingers_n, fingers_p, inverter)` | nfet and pfet in parallel, with the control inverter where asked | in, out, en, en_b, VDD, VSS (no en_b with the inverter) |
| `diff_pair(kind, w, l, units, fingers, pattern, dummies)` | two sides of `units` units in one row (`"ABBA"`) or two cross-coupled rows (`"AB/BA"`), dummies at the ends, in a p-tap or n-well ring | d1, d2, g1, g2, s, then VSS (nfet) or well (pfet) |
| `mirror(kind, w, l, ratios, fingers, pattern, dummies)` | a diode-connected reference of `ratios[0]` units and outputs of `ratios[1:]` units, all centred on one point | d0, d1 ... dn, s, then VSS or well |
| `rings.ptap_ring(cell, x0, y0, x1, y1, port)`, `rings.nwell_ring(...)` | a closed p-tap ring, or an n-well with a closed n-tap ring, drawn into `cell` around the box (um); every primitive calls one | the ring's met1, labelled `port` (VSS, VDD or well) |
| `mim_array(w, l, counts, pattern, dummies, bottom)` | capacitors of `counts` identical w by l units in columns about a common centre, a ring of dummy units on VSS (none with `dummies=0`), a p-tap ring | top1 ... topn, then bot (`bottom="shared"`) or bot1 ... botn (`"each"`), VSS |

Each cell declares its pin order once, and its subcircuit and every testbench follow
it. A default cell name carries every argument that changes the layout (for example
`res_string_16_w0p69_l2p9_d1` or `nfet_w2_l0p5_f4_bottom`), and the build refuses two
cells of one name.

Bad arguments are refused with a ValueError that begins with the caller's argument
name (`wn`, `inverter_l`, `fingers_p` and so on): a value that is not a finite number,
an xhigh_po width other than the PDK's, a unit shorter than 0.51 um (Magic's DRC fails a
0.505 um unit), an l or w below the PDK minimum or with no model bin of nfet_01v8 or
pfet_01v8, a value off the 5 nm grid, a count below one, and inverter sizes for a gate
without an inverter. Pairs and mirrors also refuse an odd finger count (every unit
starts and ends on the shared source), a gate shorter than 0.27 um (each finger holds
its own poly contact) and counts that the pattern cannot centre: an odd number of
units a side, more than one odd ratio in one row, or an odd ratio in two rows. A pair
or mirror too tall for its ring to tap every diffusion gets tap strips across it
between its units, and one whose single unit is too long to sit between two strips is
refused with LU.2 or LU.3 named. A MIM
array refuses a unit side below 2 um or above 30 um (the sides the kit's
cap_mim_m3_1 takes), a count that is not a positive whole number, and a pattern or
set of counts that it cannot centre, such as [1, 1, 2, 4], where two capacitors
would each need the middle column. Sizes stop where a designer would place more cells
instead: 1000 resistor units, 4 dummies at each end, 100 um of unit length, 100 um a
finger, 64 fingers, and 4 capacitors or 64 units in one MIM array.

## Example

```python
from moonlit.primitives.resistor_array import resistor_array

cell = resistor_array(units=16, width=0.69, length=2.9, dummies=1, connection="string")
cell.write_gds(f"build/gds/{cell.name}.gds")
cell.write_spice(f"build/netlist/{cell.name}.spice")
```

A string has a met1 port at every junction (t0 to t16 here) and VSS on the ring.
With `connection="independent"` each unit keeps its own ports aK and bK. The unit
width is one of the PDK's res_xhigh_po widths (0.35, 0.69, 1.41, 2.85 or 5.73 um),
and Magic extracts a unit as `sky130_fd_pr__res_xhigh_po_0p69` and so on, with l the
body length. The netlist gives each unit and each dummy the same name, w and l.

## Set up and test

On a fresh machine, from the top of a clone:

    make          # makes .venv, installs the package, builds build/gds and build/netlist
    make test     # pytest, the layout checks, signoff run on signoff/primitives.toml and signoff/vref.toml, then signoff/pending

`make` builds a virtual environment in .venv from `$PYTHON_EXE` with
`--system-site-packages`, so klayout.db stays importable, and installs numpy, scipy
and pytest with pytest-xdist into it with pip. `make test` runs pytest in one worker a
core (`nproc`, or `make test JOBS=N`), each test in folders of its own, and the tests
that read one costly simulation share an xdist group, so it runs once.

The datasheet, doc/primitives.rst, takes its tables and plots from
`python doc/datasheet.py`, run on a clean committed tree after a full sign-off run. It
needs matplotlib, which `pip install '.[plots]'` adds to the environment; CI does not
run it.

`make` also netlists every testbench schematic in xschem/benches into
build/benches/NAME.spice, the deck that `signoff` runs, with xschem in batch mode
(no X display). The project's xschemrc finds xschem's own devices, the PDK's symbols
under `$PDK_ROOT/sky130A/libs.tech/xschem` and our symbols in xschem/, so
`xschem xschem/benches/pairs.sch` started from the top of the clone opens a bench
for editing. A missing symbol, a malformed schematic or a pin without a net label
fails `make`.

The netlist step then counts the terminals on every net of the deck with
`python -m moonlit.checks.benchnets DECK`, so a misspelled label, whose net reaches one
terminal, fails `make` as well and leaves no deck. A bench that leaves a net on one
terminal on purpose names it on a probe line in its header code block, which the deck
carries (the resistor-string benches list their unloaded taps as `* probes: t1 t2 ...`).
A listed probe that reaches two terminals or more, or that is not a net of the deck,
fails too, so a stale list cannot hide a typo. Ground is never flagged, and an element
line that the check cannot read is an error.

The primitive symbols in xschem/ are generated by `python xschem/symbols.py` (or
`make symbols`), run from the top of the clone. It builds the cells that each symbol
stands for and writes their pins in the declared order, at the places that its table
gives them. A pin that the cell declares and the table does not place is refused, and
so is a placed pin that the cell lacks. The pair and mirror symbols serve an nfet and
a pfet cell, so their body pin is called body rather than VSS or well. Run the script
after a change of pins and commit the symbols with it. `make` never rewrites them, and
pytest fails while a committed symbol differs from a fresh run. group.sym, the note
placed on the benches, is not generated.

## Sizes of the reference

Every size of the reference comes from the design code in moonlit/vref, and its design
notes are doc/vref_design.rst. The result is the committed file sizes/vref.toml, which
the schematics and layout generators of the reference read. The file holds each group
of devices as one cell of the library, named with its generator and arguments (for
example `mirror(kind="nfet", w=2.0, l=4.0, ratios=[5, 6, 2, 2], fingers=2, ...)`), and
`moonlit.vref.sizes.load` reads it back.

| Command | What it does |
|---|---|
| `python -m moonlit.vref.ladder` | recomputes the paper's ladder and prints the chosen string, its quantisation error, catch margin and hand mismatch |
| `python -m moonlit.vref.sizing` (`make sizes`) | sizes the bias, both buffers and the string's switches, prints the margin table and writes build/sizes/vref.toml, or refuses where a prediction misses (about two minutes) |
| `python -m moonlit.vref.flatsim --jobs 6` | runs a flat netlist of the kit's devices, typed from sizes/vref.toml, at every corner (loop, settling, operating point) and writes doc/rows/vref_simulated.csv, the second simulation of the hand model (about 40 minutes on six cores, outside CI) |
| `python -m moonlit.vref.mostables` | sweeps the design's nfet_01v8 and pfet_01v8 types with ngspice into moonlit/vref/data, the tables that the sizing reads |
| `python -m moonlit.vref.mosnoise` | runs ngspice's .noise on the buffers' pair and load types into moonlit/vref/data/noise_01v8.csv |
| `python -m moonlit.vref.paper SOURCE` | cuts Tables 1 to 3 out of the paper's text into moonlit/vref/data/paper_tables.csv |
| `python doc/vref_tables.py` | writes the tables of doc/vref_design.rst from a clean checkout |

The build never writes sizes/vref.toml, and pytest fails while it differs from a fresh
run of the design code, so a change of the design is committed with its sizes.

## Schematics of the reference

The reference is drawn in xschem from the committed sizes file, and `make schematics`
(part of `make`) netlists each block on its own into build/xschem/NAME.spice, the
schematic that `signoff run signoff/vref.toml` judges until the layout exists.

| Block | Ports, in order |
|---|---|
| vref | b0, b1, b2, pd, vrefp, vrefn, VDD, VSS |
| vref_ladder | p0 ... p7, n0 ... n7, pd, pd_b, VDD, VSS |
| vref_decoder | b0, b1, b2, pd, sel0 ... sel7, sel0_b ... sel7_b, pd_b, VDD, VSS |
| vref_mux8 | in0 ... in7, sel0 ... sel7, sel0_b ... sel7_b, out, VDD, VSS |
| vref_bias | ibias_p, ibias_n, pd, VDD, VSS |
| vref_buffer_p, vref_buffer_n | in, inn, out, ibias, pd, VDD, VSS |

xschem/vref_ladder.sch is typed from the sizes file by `python xschem/ladder.py`, and
`make` types it again when the sizes file changes. Every other schematic takes its
sizes from build/xschem/vref_sizes.spice, which `python -m moonlit.vref.xschem_sizes`
writes from the sizes file: a single MOS device has the parameters BLOCK_KEY_w (total
width), BLOCK_KEY_l and BLOCK_KEY_nf, and each matched group is the subcircuit that the
library's generator draws, named vref_BLOCK_KEY and placed with a primitive symbol of
xschem/ (a resistor string is wrapped to its ends). A patch of the sizes file therefore
changes every netlisted schematic, and pytest holds each device of the netlists to the
file.

The testbenches xschem/benches/supply.sch, gain.sch and loop.sch print the supply,
gain and phase-margin figures of vref.limits.toml. Supply and loop write their raw
results into the run folder, and `python -m moonlit.vref.benchfigures supply|loop`
prints the figures after each run (the largest current of the eight codes, and each
buffer's phase margin by Tian's probe, the smaller of codes 0 and 7). An operating
point of the whole reference from zero takes about 900 iterations of gmin stepping, so
each bench solves one first and takes its solution, with the decoder's logic levels
at the code, as the nodesets of every later one, at reltol 1e-6.
The tests run the benches at tt outside sign-off through moonlit/vref/benchrun.py, which
puts the kit's models and the include around a deck.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC on the PDK's full deck, Magic extraction, netgen LVS and the characterisation rows. Only a last line of SIGNOFF PASS is signed off. |
| KLayout with its Python module (`$PYTHON_EXE`) | the layout generators |
| ngspice 45 | testbenches and tests |
| Magic 8.3 and netgen | extraction and LVS, run by `signoff` |
| xschem | testbench schematics (xschem/benches), and the schematics of the reference |
| `$PDK_ROOT` with sky130A | the PDK: models, DRC deck and Magic technology |

## Layout checks

Four checks of our own read every GDS in build/gds, because sign-off cannot see what
they look for. Each prints a line per cell (the centroid check also one per device),
and for a failure the place in um or the device and the reason.

| Target | Fails when |
|---|---|
| `make check-rings` | an nfet, pfet, resistor or MIM capacitor is not in a closed ring of its own kind, or that ring has a gap in its tap, li1 or contacts (extraction gives only R and C) |
| `make check-devices` | the drawn devices of a kind, dummies included, differ in number from the cell's netlist (LVS drops dummies, whose terminals are on one net) |
| `make check-implants` | nsdm or psdm encloses a diff or tap by less than nsd.5a, psd.5a, nsd.5b or psd.5b (the PDK's KLayout deck has no such check) |
| `make check-centroids` | a device of a pair or mirror has the mean of its drawn gate centres, or a capacitor of a MIM array the mean of its capm centres, more than one grid step (0.005 um) from the reference's (d1 of a pair, d0 of a mirror, top1 of a MIM array), a finger or unit cannot be told to one device by its labelled nets, a layout has no port label, or no pair, mirror or MIM array was built |

The centroid check judges every cell that holds a pair, mirror or MIM array, whatever
its name and whether it stands alone or is placed in a block, and it decides this from
the cell's own labels and drawn fingers. A cell labelled top1, top2 and so on holds a
MIM array. A cell labelled d0, d1 and so on holds a pair or mirror when it also carries
the shared s label, or when a drawn finger has a diffusion terminal on such a d net, so
a block whose inputs d0 and d1 only drive gates is not taken for a mirror. Any other
layout, for example a single MOS cell, a transmission gate or a resistor array, is
reported as not judged and passes, and the run ends with the number of cells judged
and not judged.

## Sign-off

signoff/primitives.toml lists the signed-off cells and the project's own rows, and
includes the locked signoff/primitives.limits.toml. Rows not yet met and parts not yet
built stand in signoff/pending, which `make test` prints. The review of the plan and
what covers each finding is in doc/design_review.rst.
