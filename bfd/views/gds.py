# ---------------------------------------------------------------------------
# gds.py -- GDS stream written from a cell's shapes
# ---------------------------------------------------------------------------

from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from bfd.layout import DRAWING, LABEL, PIN
from bfd.layout.cell import Cell

# Fixed stream date, so that a rebuild gives the same bytes
STAMP = datetime.datetime(2026, 1, 1)


def gds_library(cell: Cell) -> gdstk.Library:
    layers = cell.kit.layers
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    for shape in cell.shapes:
        layer, datatype = layers[DRAWING[shape.layer]]
        top.add(gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000),
                                (shape.x1 / 1000, shape.y1 / 1000),
                                layer=layer, datatype=datatype))
    for pin in cell.pins:
        layer, datatype = layers[PIN[pin.layer]]
        r = pin.rect
        top.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                layer=layer, datatype=datatype))
        layer, datatype = layers[LABEL[pin.layer]]
        top.add(gdstk.Label(pin.name, ((r.x0 + r.x1) / 2000, (r.y0 + r.y1) / 2000),
                            layer=layer, texttype=datatype))
    return library


def write_gds(cell: Cell, path: Path) -> None:
    gds_library(cell).write_gds(str(path), timestamp=STAMP)
