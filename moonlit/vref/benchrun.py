"""Runs a netlisted testbench of the reference at one corner outside sign-off.

The deck that xschem writes holds every subcircuit of the reference's schematics but not
the kit's models or the parameter include, which sign-off supplies. We put both in, with
the corner's temperature and supply, and run ngspice once in a folder of its own. The
tests and the second checks of the schematic's figures use it.
"""

from pathlib import Path

from moonlit.models import ngspice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "build" / "benches"
INCLUDE = ROOT / "build" / "xschem" / "vref_sizes.spice"


def deck(bench, corner, include=INCLUDE, extra=()):
    """The text of `bench` (a netlisted deck) made runnable at `corner`, with `extra`
    lines placed ahead of its own."""
    bench, include = Path(bench), Path(include)
    for path in (bench, include):
        if not path.is_file():
            raise RuntimeError(f"no {path}; run make first")
    title, _, rest = bench.read_text().partition("\n")
    if not rest.strip():
        raise RuntimeError(f"{bench} holds nothing after its title line")
    lines = [title, ".include models.spice", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f".include {include}", *extra, rest]
    return "\n".join(lines)


def run(bench, corner, folder, include=INCLUDE, extra=()):
    """ngspice's output for `bench` at `corner`, run in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(ngspice.corner_library(corner.process, corner.res, corner.cap))
    return ngspice.run(deck(bench, corner, include, extra), folder)
