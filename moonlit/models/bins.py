"""Model bins of nfet_01v8 and pfet_01v8, read from the PDK's continuous models.

ngspice picks a BSIM4 bin by l and w of the instance (each finger is its own
instance here), and stops with "could not find a valid modelname" where no bin
holds the size. We read the bins from the PDK rather than copy them, so a size
is refused exactly where ngspice would refuse it.
"""

import functools
import re

from moonlit.models import kit

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def model_file():
    return kit.combined("continuous", "models_fet.spice")


@functools.lru_cache(maxsize=None)
def bins(model):
    """(lmin, lmax, wmin, wmax) in um for every bin of `model`."""
    if model not in MODELS:
        raise ValueError(f"no bins are read for {model}")
    text = model_file().read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.MULTILINE)
    if not start:
        raise RuntimeError(f"{model} is not in {model_file()}")
    end = text.find(".ends", start.end())
    body = text[start.end():end]
    found = []
    for block in re.split(r"^\.model\s+", body, flags=re.MULTILINE)[1:]:
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{key}\s*=\s*([-+\d.eE]+)", block)
            if not match:
                raise RuntimeError(f"a bin of {model} has no {key}")
            values[key] = float(match.group(1)) * 1e6
        found.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not found:
        raise RuntimeError(f"no bins found for {model}")
    return tuple(found)


def has_bin(model, width, length):
    """True where a bin holds the size. Under the PDK's ngbehavior=hsa, ngspice takes
    lmin <= l < lmax and the same for w (l = 20.195 um runs, 20.2 um does not)."""
    tolerance = 1e-6
    return any(lmin - tolerance <= length < lmax - tolerance and wmin - tolerance <= width < wmax - tolerance
               for lmin, lmax, wmin, wmax in bins(model))


def has_length(model, length):
    """True where some bin, of any width, holds `length`."""
    return any(lmin - 1e-6 <= length < lmax - 1e-6 for lmin, lmax, _, _ in bins(model))


def has_width(model, width):
    """True where some bin, of any length, holds `width`."""
    return any(wmin - 1e-6 <= width < wmax - 1e-6 for _, _, wmin, wmax in bins(model))


def limits(model):
    """The least and greatest l and w over all bins, in um, for error messages."""
    every = bins(model)
    return (min(b[0] for b in every), max(b[1] for b in every),
            min(b[2] for b in every), max(b[3] for b in every))
