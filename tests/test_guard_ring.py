# ---------------------------------------------------------------------------
# test_guard_ring.py -- guard-ring check on small drawn oscillator pairs
# ---------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import gdstk
import pytest

from bfd.checks.guard_ring import GuardRingError, check_guard_ring, main

CELL = "bfd_osc"

# Drawing in nm: two oscillators, then the n-well and substrate rings around them
OSCILLATORS = [(0, 0), (10_000, 0)]
OSC_SIZE    = 4000
TAP_WIDTH   = 300
WELL_GROW   = 1500     # inner box to the outer edge of each ring
SUB_GROW    = 3000
IMPLANT     = 125
NWELL_GROW  = 180
CUT         = 170

DRAWING = {"tap": "tap.drawing", "diff": "diff.drawing", "nwell": "nwell.drawing",
           "poly": "poly.drawing", "nsdm": "nsdm.drawing", "psdm": "psdm.drawing",
           "licon": "licon1.drawing", "li": "li1.drawing", "mcon": "mcon.drawing",
           "met1": "met1.drawing"}


# ---------------------------------------------------------------------------
# Cell builder
# ---------------------------------------------------------------------------

def grown(box, by):
    x0, y0, x1, y1 = box
    return x0 - by, y0 - by, x1 + by, y1 + by


def band(box, width, gap=0):
    """Four sides of a ring whose outer edge is the box; a gap splits the right side."""
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width)]
    if gap:
        middle = (y0 + y1) // 2 // 5 * 5
        sides += [(x1 - width, y0 + width, x1, middle), (x1 - width, middle + gap, x1, y1 - width)]
    else:
        sides.append((x1 - width, y0 + width, x1, y1 - width))
    return sides


def oscillator(x, y):
    """Shapes of one oscillator with its capacitor, as (layer, box)."""
    nmos  = (x + 500, y + 500, x + 3500, y + 1000)
    pmos  = (x + 500, y + 2600, x + 3500, y + 3400)
    cap   = (x + 500, y + 1300, x + 1500, y + 1700)
    return [("diff", nmos), ("nsdm", grown(nmos, IMPLANT)),
            ("diff", cap), ("nsdm", grown(cap, IMPLANT)),
            ("poly", (x + 700, y + 1200, x + 1300, y + 1800)),
            ("nwell", (x, y + 2000, x + OSC_SIZE, y + OSC_SIZE)),
            ("diff", pmos), ("psdm", grown(pmos, IMPLANT)),
            ("poly", (x + 1900, y + 250, x + 2050, y + 3650))]


def tap_ring(box, implant, gap, mcons):
    """Tap ring with its implant, li, met1 and a row of cuts on the bottom side."""
    shapes = [("tap", side) for side in band(box, TAP_WIDTH, gap)]
    shapes += [(implant, side) for side in band(grown(box, IMPLANT), TAP_WIDTH + 2 * IMPLANT)]
    shapes += [(layer, side) for layer in ("li", "met1") for side in band(box, TAP_WIDTH)]
    x_mid = (box[0] + box[2]) // 2
    y_mid = box[1] + TAP_WIDTH // 2
    for x in (x_mid - 500, x_mid, x_mid + 500):
        cut = (x - CUT // 2, y_mid - CUT // 2, x + CUT // 2, y_mid + CUT // 2)
        shapes += [("licon", cut)] + ([("mcon", cut)] if mcons else [])
    return shapes


def osc_cell(path: Path, kit, *, enclosed=2, substrate_ring=True, well_ring=True,
             substrate_gap=0, well_gap=0, stray_pdiff=False, substrate_mcons=True,
             substrate_label="vss", loose_label=False) -> Path:
    """The clean cell; each keyword changes one thing of it."""
    shapes = [shape for x, y in OSCILLATORS for shape in oscillator(x, y)]
    last_x, last_y = OSCILLATORS[enclosed - 1]
    inner = (0, 0, last_x + OSC_SIZE, last_y + OSC_SIZE)
    well_box = grown(inner, WELL_GROW)
    sub_box = grown(inner, SUB_GROW)
    labels = []

    if well_ring:
        shapes += tap_ring(well_box, "nsdm", well_gap, True)
        shapes += [("nwell", side) for side in
                   band(grown(well_box, NWELL_GROW), TAP_WIDTH + 2 * NWELL_GROW)]
        labels.append(("vdd", ((well_box[0] + well_box[2]) // 2, well_box[1] + TAP_WIDTH // 2)))
    if substrate_ring:
        shapes += tap_ring(sub_box, "psdm", substrate_gap, substrate_mcons)
        spot = ((sub_box[0] + sub_box[2]) // 2, sub_box[1] + TAP_WIDTH // 2)
        if loose_label:
            pad = (-2400, 2000, -2000, 2400)
            shapes.append(("met1", pad))
            spot = ((pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)
        labels.append((substrate_label, spot))
    if stray_pdiff:
        pdiff = (-2400, 0, -2000, 1000)
        shapes += [("diff", pdiff), ("psdm", grown(pdiff, IMPLANT))]

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = kit.layers[DRAWING[layer]]
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                layer=number, datatype=datatype))
    number, texttype = kit.layers["met1.label"]
    for text, (x, y) in labels:
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
    library.write_gds(str(path))
    return path


# ---------------------------------------------------------------------------
# Good and bad cells
# ---------------------------------------------------------------------------

def test_clean_cell_passes(tmp_path, kit, capsys):
    path = osc_cell(tmp_path / "osc.gds", kit)
    assert check_guard_ring(path, CELL, kit) == []
    assert main([str(path), CELL]) == 0
    assert capsys.readouterr().out == "guard ring: pass\n"


@pytest.mark.parametrize("change, expected", [
    ({"substrate_gap": 5},        [r"^no closed substrate-tap ring \(p\+ tap outside nwell\)"]),
    ({"well_gap": 5},             [r"^no closed n-well tap ring \(n\+ tap inside nwell\)"]),
    ({"substrate_ring": False},   [r"^no closed substrate-tap ring.*no p\+ tap outside nwell$"]),
    ({"well_ring": False},        [r"^no closed n-well tap ring.*no n\+ tap inside nwell$"]),
    ({"enclosed": 1},             [r"^diff outside the substrate-tap ring at \(10\.500, 0\.500\)",
                                   r"^poly outside the substrate-tap ring at \(10\.700, 1\.200\)",
                                   r"^p\+ diff outside the n-well tap ring at \(10\.500, 2\.600\)"]),
    ({"stray_pdiff": True},       [r"^p\+ diff outside the n-well tap ring at "
                                   r"\(-2\.400, 0\.000\)-\(-2\.000, 1\.000\) um$"]),
    ({"loose_label": True},       [r"^substrate-tap ring .* not joined to a label vss; "
                                   r"no label on its net$"]),
    ({"substrate_mcons": False},  [r"^substrate-tap ring .* not joined to a label vss"]),
    ({"substrate_label": "vdd"},  [r"^substrate-tap ring .* not joined to a label vss; "
                                   r"labels on its net: vdd$"]),
], ids=["substrate-gap", "well-gap", "no-substrate-ring", "no-well-ring", "one-oscillator",
        "stray-pdiff", "loose-label", "no-mcons", "wrong-label"])
def test_faulty_cell_fails(tmp_path, kit, capsys, change, expected):
    path = osc_cell(tmp_path / "osc.gds", kit, **change)
    problems = check_guard_ring(path, CELL, kit)
    assert len(problems) == len(expected), problems
    for pattern, problem in zip(expected, problems):
        assert re.search(pattern, problem), problem
    assert main([str(path), CELL]) == 1
    assert capsys.readouterr().out.splitlines() == [f"guard ring: {p}" for p in problems]


# ---------------------------------------------------------------------------
# Inputs that cannot be judged
# ---------------------------------------------------------------------------

def missing_file(path, kit):
    return path


def garbage_file(path, kit):
    path.write_bytes(bytes(range(256)) * 4)
    return path


def broken_file(path, kit):
    osc_cell(path, kit)
    path.write_bytes(path.read_bytes()[:200])
    return path


@pytest.mark.parametrize("make, cell, message", [
    (missing_file, CELL,        "no such file"),
    (garbage_file, CELL,        "not a GDS stream"),
    (broken_file,  CELL,        "broken GDS stream"),
    (osc_cell,     "bfd_other", rf"no cell bfd_other \(cells: {CELL}\)"),
], ids=["missing", "garbage", "broken", "no-cell"])
def test_unjudgeable_input(tmp_path, kit, capsys, make, cell, message):
    path = make(tmp_path / "osc.gds", kit)
    with pytest.raises(GuardRingError, match=message):
        check_guard_ring(path, cell, kit)
    assert main([str(path), cell]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("guard ring: ")


def test_kit_without_a_layer(tmp_path, kit):
    path = osc_cell(tmp_path / "osc.gds", kit)
    layers = {name: pair for name, pair in kit.layers.items() if name != "via.drawing"}
    with pytest.raises(GuardRingError, match="kit sky130 has no layer via.drawing"):
        check_guard_ring(path, CELL, dataclasses.replace(kit, layers=layers))
