# moonlit-ladder

moonlit is a Python library of layout primitives for the sky130A process, drawn with
klayout.db. Each primitive is one function that returns a `Cell` holding both its
layout and its SPICE subcircuit, so the GDS and the netlist that LVS compares come
from the same call. Its first user is a programmable vrefp/vrefn reference that sets
the range of a column ADC.

The library now holds the res_xhigh_po unit array with end dummies inside a closed
p-tap ring, nfet_01v8 and pfet_01v8 with fingers (each in a p-tap ring or an n-well
ring with a closed n-tap), and the transmission gate with its optional control
inverter. Common-centroid pairs and mirrors and MIM arrays follow.

| Call | Cell |
|---|---|
| `resistor_array(units, width, length, dummies, connection)` | res_xhigh_po units in a row, dummies on VSS, p-tap ring |
| `mos.nfet(w, l, fingers, gate)`, `mos.pfet(...)` | one device in its ring; ports D G S and VSS or VDD |
| `tgate(wn, wp, l, fingers_n, fingers_p, inverter)` | ports in, out, en, en_b (en alone with the inverter), VDD, VSS |

Sizes are refused with a ValueError that names the argument: an xhigh_po width
other than the kit's, an l or w below the kit minimum or with no model bin of the
kit's nfet_01v8 or pfet_01v8, a value off the 5 nm grid, a count below one.

## Example

```python
from moonlit.primitives.resistor_array import resistor_array

cell = resistor_array(units=16, width=0.69, length=2.9, dummies=1, connection="string")
cell.write_gds("build/gds/res_string_16.gds")
cell.write_spice("build/netlist/res_string_16.spice")
```

A string has a met1 port at every junction (t0 to t16 here) and VSS on the ring.
With `connection="independent"` each unit keeps its own ports aK and bK. The unit
width is one of the kit's res_xhigh_po widths (0.35, 0.69, 1.41, 2.85 or 5.73 um),
and Magic extracts a unit as `sky130_fd_pr__res_xhigh_po_0p69` and so on, with l the
body length. The netlist gives each unit and each dummy the same name, w and l.

## Set up and test

On a fresh machine, from the top of a clone:

    make          # makes .venv, installs the package, builds build/gds and build/netlist
    make test     # pytest, the ring and device count checks, signoff run signoff/primitives.toml, then signoff/pending

`make` builds a virtual environment in .venv from `$PYTHON_EXE` with
`--system-site-packages`, so klayout.db stays importable, and installs numpy, scipy
and pytest into it with pip.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC on the kit's full deck, Magic extraction, netgen LVS and the characterisation rows. Only a last line of SIGNOFF PASS is signed off. |
| KLayout with its Python module (`$PYTHON_EXE`) | the layout generators |
| ngspice 45 | benches and tests |
| Magic 8.3 and netgen | extraction and LVS, run by `signoff` |
| xschem | schematics and testbenches of the reference |
| `$PDK_ROOT` with sky130A | models, DRC deck and Magic technology |

## Ring check

Extraction gives only R and C, so a guard ring that is missing or open never shows
in LVS. `make check-rings` runs moonlit/ringcheck.py on every GDS in build/gds. It
finds nfets, pfets, resistors and MIM capacitors from the drawn layers and fails
when one is not in a closed ring of its own kind, or when that ring has a gap in
its tap, li1 or contacts. It prints one line per cell, and for a failure the
device's place in um and the reason.

## Device count check

netgen leaves out of LVS every device whose terminals all sit on one net, so a
dummy that is missing from a layout still matches. `make check-devices` runs
moonlit/devicecount.py on every GDS in build/gds. It counts the nfet and pfet gate
fingers, resistor units and MIM plates that the ring check finds, dummies included,
and fails when the count of any kind differs from the device lines of the cell's
netlist in build/netlist. A netlist line that it cannot read, or a model of no known
kind, is an error.

## Sign-off

signoff/primitives.toml lists the signed-off cells and the project's own rows, and
includes the locked signoff/primitives.limits.toml. Rows not yet met and parts not yet
built stand in signoff/pending, which `make test` prints. The review of the plan and
what covers each finding is in doc/design_review.rst.
