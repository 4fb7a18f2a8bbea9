# ---------------------------------------------------------------------------
# test_views.py -- SPICE, GDS and LEF views of bfd_osc agree with each other
# ---------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from bfd.cli import GENERATOR
from bfd.layout import DRAWING, LABEL, PIN
from bfd.views.gds import write_gds
from bfd.views.lef import lef_text
from bfd.views.spice import spice_text

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "sky130.toml"

# One device line: X<name> drain gate source body model w=<um> l=<um>
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([0-9.]+) l=([0-9.]+) "
                    r"ad=([0-9.]+) as=([0-9.]+) pd=([0-9.]+) ps=([0-9.]+)$")

# One resistor line: XR<n> first second model w=<um> l=<um>
RESISTOR = re.compile(r"^XR(\d+) (\S+) (\S+) (\S+) w=([0-9.]+) l=([0-9.]+)$")


def nm(microns: float) -> int:
    return round(microns * 1000)


# ---------------------------------------------------------------------------
# Views of the one cell of this module
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def spice(osc):
    return spice_text(osc, GENERATOR)


@pytest.fixture(scope="module")
def lef(osc):
    return lef_text(osc, GENERATOR)


@pytest.fixture(scope="module")
def gds(osc, tmp_path_factory):
    """The cell's GDS, written to a file and read back."""
    path = tmp_path_factory.mktemp("gds") / f"{osc.name}.gds"
    write_gds(osc, path)
    library = gdstk.read_gds(str(path))
    assert [cell.name for cell in library.cells] == [osc.name]
    return library.cells[0]


def on_layer(top: gdstk.Cell, pair: tuple[int, int]) -> list[gdstk.Polygon]:
    return [p for p in top.polygons if (p.layer, p.datatype) == pair]


def box_nm(item: gdstk.Polygon | gdstk.Cell) -> tuple[int, int, int, int]:
    (x0, y0), (x1, y1) = item.bounding_box()
    return nm(x0), nm(y0), nm(x1), nm(y1)


@pytest.fixture(scope="module")
def netlist(spice, osc, kit):
    """Devices of the SPICE text as (kind, W nm, L nm), and the subcircuit ports."""
    models = {model: kind for kind, model in kit.devices.items()}
    lines = spice.splitlines()
    header = [line for line in lines if line.startswith(".subckt ")]
    assert len(header) == 1
    devices = []
    for line in lines:
        if not line.startswith("X") or RESISTOR.match(line):
            continue
        match = DEVICE.match(line)
        assert match, f"device line not understood: {line!r}"
        model = match.group(6)
        assert model in models, line
        devices.append((models[model], nm(float(match.group(7))), nm(float(match.group(8)))))
    return header[0].split()[2:], devices


@pytest.fixture(scope="module")
def gates(gds, kit):
    """Gate regions of the GDS, poly AND diff, each as (box in nm, in nwell)."""
    poly = on_layer(gds, kit.layers["poly.drawing"])
    diff = on_layer(gds, kit.layers["diff.drawing"])
    nwell = on_layer(gds, kit.layers["nwell.drawing"])
    found = []
    for gate in gdstk.boolean(poly, diff, "and"):
        inside = sum(p.area() for p in gdstk.boolean(gate, nwell, "and"))
        assert inside == pytest.approx(0, abs=1e-9) or \
            inside == pytest.approx(gate.area(), rel=1e-9), \
            f"gate at {box_nm(gate)} lies partly in nwell"
        found.append((gate, inside > 0))
    return found


# ---------------------------------------------------------------------------
# (a) Devices of the netlist and gates of the layout
# ---------------------------------------------------------------------------

def test_netlist_ports_are_the_cell_ports(netlist, osc):
    ports, _ = netlist
    assert ports == osc.ports


def test_netlist_is_the_device_list(netlist, osc):
    _, devices = netlist
    assert devices == [(d.kind, d.w_nm, d.l_nm) for d in osc.devices]
    assert {kind for kind, _, _ in devices} == {"nmos", "pmos"}


def test_resistors_are_the_drawn_poly_resistors(spice, osc, gds, kit):
    """Each resistor line gives the size of one poly body under the marker,
    whose current runs upwards: w across, l along y."""
    lines = [RESISTOR.match(line) for line in spice.splitlines() if RESISTOR.match(line)]
    assert [(m.group(2), m.group(3), m.group(4), nm(float(m.group(5))), nm(float(m.group(6))))
            for m in lines] == [(r.first, r.second, kit.resistors[r.kind][0], r.w_nm, r.l_nm)
                                for r in osc.resistors]
    assert {(r.first, r.second) for r in osc.resistors} == {("vdd", "vdd_a"), ("vdd", "vdd_b")}
    bodies = gdstk.boolean(on_layer(gds, kit.layers["poly.drawing"]),
                           on_layer(gds, kit.layers["poly.res"]), "and")
    assert sorted((x1 - x0, y1 - y0) for x0, y0, x1, y1 in map(box_nm, bodies)) == \
        sorted((r.w_nm, r.l_nm) for r in osc.resistors)


def test_junction_area_is_the_drawn_source_and_drain(spice, gds, kit):
    """Source and drain areas of all devices add up to diffusion less gates."""
    total = 0.0
    for line in spice.splitlines():
        match = DEVICE.match(line)
        if match:
            total += float(match.group(9)) + float(match.group(10))
    poly = on_layer(gds, kit.layers["poly.drawing"])
    diff = on_layer(gds, kit.layers["diff.drawing"])
    drawn = sum(p.area() for p in gdstk.boolean(diff, poly, "not"))
    assert total == pytest.approx(drawn, rel=1e-3)


def test_gate_count(gates, netlist):
    _, devices = netlist
    assert len(gates) == len(devices)


def test_gates_are_rectangles(gates):
    for gate, _ in gates:
        x0, y0, x1, y1 = box_nm(gate)
        assert len(gate.points) == 4, f"gate at {(x0, y0, x1, y1)} is not a rectangle"
        assert gate.area() * 1e6 == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-9)


def test_gates_cross_whole_diffusion(gates, gds, kit):
    """W is vertical, L horizontal: each gate spans its diffusion from bottom to
    top and leaves diffusion on both sides for the source and the drain."""
    diff = [box_nm(p) for p in gdstk.boolean(on_layer(gds, kit.layers["diff.drawing"]), [],
                                             "or")]
    for gate, _ in gates:
        x0, y0, x1, y1 = box_nm(gate)
        holders = [d for d in diff if d[0] <= x0 and x1 <= d[2] and d[1] <= y0 and y1 <= d[3]]
        assert len(holders) == 1
        dx0, dy0, dx1, dy1 = holders[0]
        assert (y0, y1) == (dy0, dy1), f"gate at {(x0, y0, x1, y1)} does not span its diff"
        assert dx0 < x0 and x1 < dx1, f"gate at {(x0, y0, x1, y1)} has no source or drain"


def test_gates_are_vertical_poly_stripes(gates, osc):
    """Every gate is cut from one drawn poly rectangle of the same width that
    runs at least across it: the stripes of mos_strip are vertical."""
    stripes = osc.layer_shapes("poly")
    for gate, _ in gates:
        x0, y0, x1, y1 = box_nm(gate)
        assert any(s.x0 == x0 and s.x1 == x1 and s.y0 <= y0 and y1 <= s.y1
                   for s in stripes), f"no vertical poly stripe makes gate {(x0, y0, x1, y1)}"


def test_gate_sizes_match_netlist(gates, netlist):
    _, devices = netlist
    layout = Counter()
    for gate, _ in gates:
        x0, y0, x1, y1 = box_nm(gate)
        layout[(y1 - y0, x1 - x0)] += 1
    assert layout == Counter((w, l) for _, w, l in devices)


def test_gate_kinds_match_netlist(gates, netlist):
    """NMOS gates lie outside nwell and PMOS gates inside, size for size."""
    _, devices = netlist
    layout = Counter()
    for gate, in_nwell in gates:
        x0, y0, x1, y1 = box_nm(gate)
        layout[("pmos" if in_nwell else "nmos", y1 - y0, x1 - x0)] += 1
    assert layout == Counter(devices)
    kinds = Counter(kind for kind, _, _ in devices)
    assert sum(1 for _, in_nwell in gates if not in_nwell) == kinds["nmos"]
    assert sum(1 for _, in_nwell in gates if in_nwell) == kinds["pmos"]


# ---------------------------------------------------------------------------
# (b) Writers are deterministic
# ---------------------------------------------------------------------------

def build_in_subprocess(out: Path, seed: str) -> Path:
    environment = dict(os.environ, PYTHONHASHSEED=seed)
    result = subprocess.run([sys.executable, "-m", "bfd.cli", "build", str(SPEC),
                             "--out", str(out)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return out / "sky130"


def test_separate_builds_are_identical(tmp_path):
    # two processes with different string hashing, so set order cannot hide
    first = build_in_subprocess(tmp_path / "first", "1")
    second = build_in_subprocess(tmp_path / "second", "2")
    names = sorted(p.name for p in first.iterdir())
    assert {"bfd_osc.gds", "bfd_osc.lef", "bfd_osc.spice"} <= set(names)
    assert sorted(p.name for p in second.iterdir()) == names
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_writers_repeat(osc, spice, lef, tmp_path):
    assert spice_text(osc, GENERATOR) == spice
    assert lef_text(osc, GENERATOR) == lef
    write_gds(osc, tmp_path / "a.gds")
    write_gds(osc, tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()


# ---------------------------------------------------------------------------
# (c) LEF abstract
# ---------------------------------------------------------------------------

def lef_pins(lef: str) -> dict[str, dict]:
    pins: dict[str, dict] = {}
    current = None
    for line in lef.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            assert words[1] not in pins, f"pin {words[1]} given twice"
            current = pins[words[1]] = {"rects": []}
        elif current is not None and words[:1] == ["DIRECTION"]:
            current["direction"] = words[1]
        elif current is not None and words[:1] == ["USE"]:
            current["use"] = words[1]
        elif current is not None and words[:1] == ["LAYER"]:
            layer = words[1]
        elif current is not None and words[:1] == ["RECT"]:
            current["rects"].append((layer, *(nm(float(v)) for v in words[1:5])))
        elif words[:1] == ["END"] and len(words) == 2 and words[1] in pins:
            current = None
    return pins


def test_lef_size_is_cell_bbox(lef, osc, gds):
    x0, y0, x1, y1 = osc.bbox()
    assert (x0, y0) == (0, 0)
    sizes = re.findall(r"^  SIZE ([0-9.]+) BY ([0-9.]+) ;$", lef, re.M)
    assert len(sizes) == 1
    assert (nm(float(sizes[0][0])), nm(float(sizes[0][1]))) == (x1, y1)
    assert box_nm(gds) == (x0, y0, x1, y1)


def test_lef_macro(lef, osc):
    assert f"\nMACRO {osc.name}\n" in lef
    assert f"\n  FOREIGN {osc.name} 0.000 0.000 ;\n" in lef
    assert lef.endswith(f"END {osc.name}\n\nEND LIBRARY\n")


def test_lef_pin_for_every_port(lef, osc):
    pins = lef_pins(lef)
    assert list(pins) == osc.ports
    metals = {"li": "li1", "met1": "met1", "met2": "met2"}
    for pin in osc.pins:
        entry = pins[pin.name]
        assert entry["direction"] == pin.direction
        assert entry["use"] == pin.use
        r = pin.rect
        assert (metals[pin.layer], r.x0, r.y0, r.x1, r.y1) in entry["rects"]


def test_lef_supply_pins(lef):
    pins = lef_pins(lef)
    assert (pins["vdd"]["use"], pins["vss"]["use"]) == ("POWER", "GROUND")
    for side in ("a", "b"):
        assert pins[f"osc_{side}"]["direction"] == "OUTPUT"
        assert pins[f"enable_{side}"]["direction"] == "INPUT"


# ---------------------------------------------------------------------------
# (d) Port labels in the GDS
# ---------------------------------------------------------------------------

def test_every_port_is_labelled(gds, osc):
    assert sorted(label.text for label in gds.labels) == sorted(osc.ports)


def test_labels_lie_on_their_pins(gds, osc, kit):
    """Each port's label is on the label layer of its pin's metal, over a pin
    shape on that metal's pin layer, which lies on drawn metal."""
    for pin in osc.pins:
        labels = [label for label in gds.labels if label.text == pin.name]
        assert labels, f"port {pin.name} has no label"
        pin_shapes = on_layer(gds, kit.layers[PIN[pin.layer]])
        metal = on_layer(gds, kit.layers[DRAWING[pin.layer]])
        r = pin.rect
        shape = [p for p in pin_shapes if box_nm(p) == (r.x0, r.y0, r.x1, r.y1)]
        assert shape, f"port {pin.name} has no pin shape on {PIN[pin.layer]}"
        uncovered = gdstk.boolean(shape, metal, "not")
        assert sum(p.area() for p in uncovered) == pytest.approx(0, abs=1e-9), \
            f"pin shape of {pin.name} is not on drawn {pin.layer}"
        for label in labels:
            assert (label.layer, label.texttype) == kit.layers[LABEL[pin.layer]], pin.name
            assert gdstk.inside([label.origin], shape)[0], \
                f"label {pin.name} at {label.origin} lies off its pin"
