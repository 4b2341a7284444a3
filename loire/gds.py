"""GDS files of one top cell."""

from pathlib import Path

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"


class GdsError(ValueError):
    pass


def read_top(path, flatten=False):
    """The layout of a GDS file and its one top cell, flattened if asked."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != HEADER:
            raise GdsError(f"{path}: not a GDS file (it does not start with a GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells, one expected")
    if flatten:
        tops[0].flatten(True)
    return layout, tops[0]
