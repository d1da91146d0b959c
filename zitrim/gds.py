from pathlib import Path

import klayout.db as db

from .errors import StepError

HEADER = b"\x00\x06\x00\x02"


def read(path, shown=None):
    """A GDS file as a KLayout layout, failing clearly on a missing, foreign or garbled file."""
    path = Path(path)
    shown = shown or path
    if not path.is_file():
        raise StepError(f"the GDS {shown} is missing")
    with path.open("rb") as stream:
        if stream.read(4) != HEADER:
            raise StepError(f"{shown} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StepError(f"the GDS {shown} cannot be read: {error}") from None
    return layout


def region(layout, cell, number):
    """Every shape of one layer under cell, or an empty region where the layout lacks the layer."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
