"""Files of the PDK's combined models under $PDK_ROOT, for the hand models and the MOS tables."""

import os
from pathlib import Path


def combined(*parts):
    """A file of sky130A's libs.tech/combined, refused where $PDK_ROOT or the file is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must hold sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / Path(*parts)
    if not path.is_file():
        raise RuntimeError(f"no PDK model file at {path}")
    return path
