# ---------------------------------------------------------------------------
# test_primitives.py -- strips, taps and the guard ring of the layout primitives
# ---------------------------------------------------------------------------

import gdstk
import pytest

from bfd.layout.cell import Cell, LayoutError
from bfd.layout.primitives import Pitches, guard_ring, mos_strip, tap_strip


def boxes(cell, layer):
    return [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in cell.layer_shapes(layer)]


def area(polygons):
    return sum(p.area() for p in polygons)


# ---------------------------------------------------------------------------
# MOS strip
# ---------------------------------------------------------------------------

def test_strip_devices_and_junctions(kit):
    cell = Cell("strip", kit, [])
    strip = mos_strip(cell, "nmos", 0, 0, 2000, 500, ["vss", "out", "vss"], ["in", "in"], "vss")
    assert [(d.source, d.gate, d.drain) for d in cell.devices] == \
        [("vss", "in", "out"), ("out", "in", "vss")]
    p = Pitches.of(cell)
    assert strip.diff.width == 2 * p.end_region + 2 * 500 + p.inner_region
    # the shared drain is split between the two fingers
    assert cell.devices[0].ad_nm2 == p.inner_region * 2000 // 2
    assert cell.devices[0].as_nm2 == p.end_region * 2000


def test_strip_refuses_narrow_gate(kit):
    cell = Cell("strip", kit, [])
    with pytest.raises(LayoutError, match="width"):
        mos_strip(cell, "nmos", 0, 0, kit.rule("difftap.2") - 5, 500, ["a", "b"], ["g"], "vss")
    mos_strip(cell, "nmos", 0, 0, kit.rule("difftap.2"), 500, ["a", "b"], ["g"], "vss")


def test_strip_refuses_short_gate(kit):
    cell = Cell("strip", kit, [])
    with pytest.raises(LayoutError, match="length"):
        mos_strip(cell, "nmos", 0, 0, 1000, kit.rule("poly.1a") - 5, ["a", "b"], ["g"], "vss")


def test_strip_refuses_unbalanced_regions(kit):
    cell = Cell("strip", kit, [])
    with pytest.raises(LayoutError):
        mos_strip(cell, "nmos", 0, 0, 1000, 500, ["a", "b", "c"], ["g"], "vss")


def test_off_grid_edge_is_refused(kit):
    cell = Cell("grid", kit, [])
    with pytest.raises(LayoutError, match="grid"):
        cell.rect("met1", 0, 0, 142, 300)


# ---------------------------------------------------------------------------
# Taps and guard ring
# ---------------------------------------------------------------------------

def test_tap_strip_cuts_stay_inside(kit):
    cell = Cell("tap", kit, [])
    tap, li = tap_strip(cell, "ptap", 0, 5000, 0, space=1000)
    for cut in cell.layer_shapes("licon"):
        assert tap.x0 + kit.rule("licon.7") <= cut.x0 and cut.x1 <= tap.x1 - kit.rule("licon.7")
        assert li.x0 <= cut.x0 and cut.x1 <= li.x1
    gaps = [b.x0 - a.x1 for a, b in zip(cell.layer_shapes("licon"), cell.layer_shapes("licon")[1:])]
    assert min(gaps) >= 1000


def test_guard_ring_is_closed(kit):
    cell = Cell("ring", kit, [])
    guard_ring(cell, "ptap", 0, 0, 8000, 6000, 300)
    h = Pitches.of(cell).tap_height
    band = gdstk.boolean(gdstk.rectangle((0, 0), (8000, 6000)),
                         gdstk.rectangle((h, h), (8000 - h, 6000 - h)), "not")
    tap = gdstk.boolean(boxes(cell, "tap"), [], "or")
    assert area(gdstk.boolean(band, tap, "not")) == 0
    assert area(gdstk.boolean(band, boxes(cell, "psdm"), "not")) == 0


def test_guard_ring_cuts_keep_their_spacing(kit):
    cell = Cell("ring", kit, [])
    guard_ring(cell, "ptap", 0, 0, 8000, 6000, 300)
    cuts = cell.layer_shapes("licon")
    space = kit.rule("licon.2")
    for i, a in enumerate(cuts):
        for b in cuts[i + 1:]:
            dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
            dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
            assert max(dx, dy) >= space, (a, b)
