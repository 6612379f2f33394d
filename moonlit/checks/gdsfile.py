"""Reading the GDS of one built cell for the layout checks."""

from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    """A file that cannot be checked: missing, empty, garbled or without one top cell."""


def read(path):
    """The layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, where one is needed")
    return layout, tops[0]


def run(label, paths, judge):
    """Reads each file and prints what `judge(layout, top)` says of its cell: report lines and
    whether it passes. An unreadable file is an error. Returns the exit status."""
    failed = False
    for path in paths:
        try:
            layout, top = read(path)
            lines, passed = judge(layout, top)
        except LayoutError as error:
            print(f"{label}: ERROR {error}")
            failed = True
            continue
        for line in lines:
            print(f"{top.name}: {line}")
        failed = failed or not passed
    return 1 if failed else 0
