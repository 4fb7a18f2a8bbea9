# ---------------------------------------------------------------------------
# test_osc.py -- ring pair: mirror image, own supplies, dummies, decoupling
# ---------------------------------------------------------------------------

from __future__ import annotations

from collections import Counter

import pytest

from bfd.cells.osc import OscBuilder, OscDesign, osc_ports, side_net
from bfd.layout.cell import LayoutError

BITS = 6


@pytest.fixture(scope="module")
def built(kit):
    builder = OscBuilder(kit, OscDesign())
    return builder, builder.build()


def ring_devices(cell, side: str) -> list:
    """Devices of one half: the generator places half A's first, then B's."""
    half = len(cell.devices) // 2
    return cell.devices[:half] if side == "a" else cell.devices[half:]


def own_net(net: str, side: str) -> bool:
    return (net in (f"vdd_{side}", f"enable_{side}", f"osc_{side}", "vss")
            or net.startswith(f"{side}_") or net.startswith(f"code_{side}["))


# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net, side, expected", [
    ("vdd",       "a", "vdd"),
    ("vss",       "b", "vss"),
    ("vdd_local", "a", "vdd_a"),
    ("vdd_local", "b", "vdd_b"),
    ("enable",    "b", "enable_b"),
    ("code[3]",   "a", "code_a[3]"),
    ("out",       "b", "osc_b"),
    ("n5",        "a", "a_n5"),
    ("line0",     "b", "b_line0"),
])
def test_side_net(net, side, expected):
    assert side_net(net, side) == expected


def test_ports_in_plan_order():
    assert osc_ports(BITS) == (["enable_a", "enable_b"]
                               + [f"code_a[{b}]" for b in range(BITS)]
                               + [f"code_b[{b}]" for b in range(BITS)]
                               + ["osc_a", "osc_b", "vdd", "vss"])


@pytest.mark.parametrize("rows", [0, 3, -2])
def test_decoupling_rows_must_pair(rows):
    with pytest.raises(LayoutError):
        OscDesign(decap_rows=rows)


# ---------------------------------------------------------------------------
# Ring B is ring A mirrored
# ---------------------------------------------------------------------------

def test_cell_is_its_own_mirror_image(built):
    builder, cell = built
    axis = builder.placement["axis"]
    shapes = Counter((s.layer, s.x0, s.y0, s.x1, s.y1) for s in cell.shapes)
    mirrored = Counter((s.layer, 2 * axis - s.x1, s.y0, 2 * axis - s.x0, s.y1)
                       for s in cell.shapes)
    assert shapes == mirrored
    assert 2 * axis == cell.bbox()[2]


def test_pins_of_ring_b_mirror_ring_a(built):
    builder, cell = built
    axis = builder.placement["axis"]
    pins = {p.name: p.rect for p in cell.pins}
    for name_a in osc_ports(BITS):
        if not name_a.endswith("_a") and "_a[" not in name_a:
            continue
        a = pins[name_a]
        b = pins[name_a.replace("_a", "_b")]
        assert (b.layer, b.x0, b.y0, b.x1, b.y1) == (a.layer, 2 * axis - a.x1, a.y0,
                                                     2 * axis - a.x0, a.y1)
    for supply in ("vdd", "vss"):
        r = pins[supply]
        assert r.x0 + r.x1 == 2 * axis, f"{supply} pin is off the axis"


def test_ring_b_devices_are_ring_a_renamed(built):
    _, cell = built
    a, b = ring_devices(cell, "a"), ring_devices(cell, "b")
    assert len(a) == len(b) > 0

    def rename(net: str) -> str:
        return "vss" if net == "vss" else net.replace("_a", "_b").replace("a_", "b_", 1) \
            if net.startswith("a_") else net.replace("_a", "_b")

    assert [(d.kind, rename(d.drain), rename(d.gate), rename(d.source), rename(d.body),
             d.w_nm, d.l_nm) for d in a] == \
        [(d.kind, d.drain, d.gate, d.source, d.body, d.w_nm, d.l_nm) for d in b]


# ---------------------------------------------------------------------------
# Own supplies
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["a", "b"])
def test_every_device_of_a_half_is_on_its_own_nets(built, side):
    _, cell = built
    assert len(cell.devices) % 2 == 0
    for d in ring_devices(cell, side):
        for net in (d.drain, d.gate, d.source, d.body):
            assert own_net(net, side), f"{d.name} of half {side} is on {net}"


def test_each_ring_is_fed_through_its_own_resistor(built):
    _, cell = built
    assert sorted((r.first, r.second) for r in cell.resistors) == \
        [("vdd", "vdd_a"), ("vdd", "vdd_b")]
    for r in cell.resistors:
        assert r.kind == "poly"


# ---------------------------------------------------------------------------
# Dummies and decoupling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["a", "b"])
def test_dummy_stages_end_the_row(built, side):
    """Two dummy stages a ring, two fingers each, every terminal on a rail."""
    _, cell = built
    rails = {"vss", f"vdd_{side}"}
    design = OscDesign().ring
    dummies = [d for d in ring_devices(cell, side)
               if d.gate == "vss" and {d.drain, d.source} <= rails
               and d.w_nm in (design.stage_nmos_w // design.fingers,
                              design.stage_pmos_w // design.fingers)
               and d.l_nm == design.stage_l]
    assert Counter(d.kind for d in dummies) == {"nmos": 4, "pmos": 4}


@pytest.mark.parametrize("side", ["a", "b"])
def test_dummy_trim_units(built, side):
    """Seven spare sites and the ten sites of the two end columns hold units
    with both terminals on the ring's vdd."""
    _, cell = built
    design = OscDesign().ring
    units = [d for d in ring_devices(cell, side)
             if (d.w_nm, d.l_nm) == (design.unit_w, design.unit_l)]
    dummies = [d for d in units if d.drain == d.source == f"vdd_{side}"]
    assert len(units) == 63 + len(dummies)
    assert len(dummies) == 7 + 10


@pytest.mark.parametrize("side", ["a", "b"])
def test_decoupling_gate_area(built, side):
    """Gates on the ring's vdd with every other terminal on vss; at about
    8 fF/um2 of thin oxide, 1,150 to 1,450 um2 holds the planned 10 pF."""
    _, cell = built
    caps = [d for d in cell.devices if d.gate == f"vdd_{side}"
            and d.drain == d.source == d.body == "vss"]
    area_um2 = sum(d.w_nm * d.l_nm for d in caps) / 1e6
    assert 1150 <= area_um2 <= 1450
    assert all(d.kind == "nmos" for d in caps)


# ---------------------------------------------------------------------------
# Guard ring of the built cell
# ---------------------------------------------------------------------------

def cut_tap(source, target, kit, box_nm: tuple[int, int, int, int]) -> None:
    """Copy of the GDS with the box cut out of every tap shape."""
    import gdstk
    library = gdstk.read_gds(str(source))
    top = library.top_level()[0]
    pair = kit.layers["tap.drawing"]
    taps = [p for p in top.polygons if (p.layer, p.datatype) == pair]
    for polygon in taps:
        top.remove(polygon)
    x0, y0, x1, y1 = (value / 1000 for value in box_nm)
    slit = gdstk.rectangle((x0, y0), (x1, y1))
    for polygon in gdstk.boolean(taps, slit, "not", layer=pair[0], datatype=pair[1]):
        top.add(polygon)
    library.write_gds(str(target))


@pytest.fixture(scope="module")
def osc_gds(built, tmp_path_factory):
    from bfd.views.gds import write_gds
    _, cell = built
    path = tmp_path_factory.mktemp("osc") / "bfd_osc.gds"
    write_gds(cell, path)
    return path


def test_built_cell_passes_the_guard_ring_check(osc_gds, kit):
    from bfd.checks.guard_ring import check_guard_ring
    assert check_guard_ring(osc_gds, "bfd_osc", kit) == []


@pytest.mark.parametrize("ring, message", [("ptap", "no closed substrate-tap ring"),
                                           ("ntap", "no closed n-well tap ring")])
def test_built_cell_with_a_grid_step_gap_fails(osc_gds, built, kit, tmp_path, ring, message):
    """A 5 nm slit across the left side of one guard ring of the built cell."""
    from bfd.checks.guard_ring import check_guard_ring
    _, cell = built
    taps = sorted((s for s in cell.layer_shapes("tap") if s.height > 20 * s.width),
                  key=lambda s: s.x0)
    side = taps[0] if ring == "ptap" else taps[1]
    cut = tmp_path / "cut.gds"
    middle = (side.y0 + side.y1) // 2
    cut_tap(osc_gds, cut, kit, (side.x0 - 100, middle, side.x1 + 100, middle + 5))
    problems = check_guard_ring(cut, "bfd_osc", kit)
    assert any(message in problem for problem in problems), problems
