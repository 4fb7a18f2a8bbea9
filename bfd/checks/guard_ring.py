# ---------------------------------------------------------------------------
# guard_ring.py -- closed, tied guard rings around the oscillator pair
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

from bfd.kits import Kit, KitError, load_kit

# Conductors and cuts from the tap up, conductors at even places
STACK = ("tap.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing",
         "met1.drawing", "via.drawing", "met2.drawing")

# Label layer of each routing layer, and the drawing it names
LABELS = {"li1.label": "li1.drawing", "met1.label": "met1.drawing",
          "met2.label": "met2.drawing"}

DRAWINGS = STACK + ("diff.drawing", "nwell.drawing", "poly.drawing",
                    "nsdm.drawing", "psdm.drawing")

GDS_HEADER = b"\x00\x06\x00\x02"      # length 6, record HEADER, 2-byte integer
BUCKET_NM  = 1000
MARGIN_NM  = 1000
MAX_PLACES = 4

SUBSTRATE = "substrate-tap ring"
WELL      = "n-well tap ring"


class GuardRingError(ValueError):
    """A layout or kit that the check cannot judge."""


# ---------------------------------------------------------------------------
# Shapes and their bucket index
# ---------------------------------------------------------------------------

Box = tuple[float, float, float, float]


def area(polygons: list[gdstk.Polygon]) -> float:
    return sum(polygon.area() for polygon in polygons)


@dataclass(frozen=True)
class Shape:
    polygon: gdstk.Polygon
    box:     Box
    plain:   bool              # an upright rectangle

    @classmethod
    def of(cls, polygon: gdstk.Polygon) -> "Shape":
        (x0, y0), (x1, y1) = polygon.bounding_box()
        plain = len(polygon.points) == 4 and math.isclose(polygon.area(), (x1 - x0) * (y1 - y0))
        return cls(polygon, (x0, y0, x1, y1), plain)


def overlap(a: Shape, b: Shape) -> bool:
    """The two shapes share some area."""
    ax0, ay0, ax1, ay1 = a.box
    bx0, by0, bx1, by1 = b.box
    if not (ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1):
        return False
    if a.plain and b.plain:
        return True
    return area(gdstk.boolean(a.polygon, b.polygon, "and")) > 0


def touch(a: Shape, b: Shape) -> bool:
    """The two shapes overlap or share a stretch of edge; a corner is not enough."""
    ax0, ay0, ax1, ay1 = a.box
    bx0, by0, bx1, by1 = b.box
    dx = min(ax1, bx1) - max(ax0, bx0)
    dy = min(ay1, by1) - max(ay0, by0)
    if dx < 0 or dy < 0 or (dx == 0 and dy == 0):
        return False
    if a.plain and b.plain:
        return True
    return len(gdstk.boolean(a.polygon, b.polygon, "or")) == 1


def covers(shape: Shape, x: float, y: float) -> bool:
    """The point lies in the shape or on its edge."""
    x0, y0, x1, y1 = shape.box
    if not (x0 <= x <= x1 and y0 <= y <= y1):
        return False
    if shape.plain:
        return True
    spot = gdstk.rectangle((x - 0.5, y - 0.5), (x + 0.5, y + 0.5))
    return area(gdstk.boolean(spot, shape.polygon, "and")) > 0


def buckets(box: Box):
    x0, y0, x1, y1 = box
    for column in range(math.floor(x0 / BUCKET_NM), math.floor(x1 / BUCKET_NM) + 1):
        for row in range(math.floor(y0 / BUCKET_NM), math.floor(y1 / BUCKET_NM) + 1):
            yield column, row


class Layer:
    """Shapes of one layer, looked up by position."""

    def __init__(self, polygons: list[gdstk.Polygon]):
        self.shapes = [Shape.of(polygon) for polygon in polygons]
        self.index: dict[tuple[int, int], list[int]] = defaultdict(list)
        for number, shape in enumerate(self.shapes):
            for key in buckets(shape.box):
                self.index[key].append(number)

    def near(self, box: Box) -> list[int]:
        found: set[int] = set()
        for key in buckets(box):
            found.update(self.index.get(key, ()))
        return sorted(found)

    def overlapping(self, shape: Shape) -> list[int]:
        return [n for n in self.near(shape.box) if overlap(self.shapes[n], shape)]

    def touching(self, shape: Shape) -> list[int]:
        return [n for n in self.near(shape.box) if touch(self.shapes[n], shape)]

    def under(self, x: float, y: float) -> list[int]:
        return [n for n in self.near((x, y, x, y)) if covers(self.shapes[n], x, y)]


# ---------------------------------------------------------------------------
# Reading the cell
# ---------------------------------------------------------------------------

def kit_layers(kit: Kit) -> dict[str, tuple[int, int]]:
    wanted = DRAWINGS + tuple(LABELS)
    missing = [name for name in wanted if name not in kit.layers]
    if missing:
        raise GuardRingError(f"kit {kit.name} has no layer {', '.join(missing)}")
    return {name: tuple(kit.layers[name]) for name in wanted}


def read_cell(gds_path: str | Path, cell_name: str, layers: dict[str, tuple[int, int]]
              ) -> tuple[dict[str, list[gdstk.Polygon]], list[tuple[str, str, float, float]]]:
    """Polygons of each kit layer, and labels as (layer, text, x, y), all in nm."""
    path = Path(gds_path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise GuardRingError(f"{path}: cannot be read ({error.strerror})") from None
    if head != GDS_HEADER:
        raise GuardRingError(f"{path}: not a GDS stream")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except OSError as error:
        raise GuardRingError(f"{path}: broken GDS stream ({error})") from None

    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        names = ", ".join(sorted(cells)) or "none"
        raise GuardRingError(f"{path}: no cell {cell_name} (cells: {names})")
    cell = cells[cell_name]

    names = {pair: name for name, pair in layers.items()}
    polygons: dict[str, list[gdstk.Polygon]] = {name: [] for name in DRAWINGS}
    for polygon in cell.get_polygons():
        name = names.get((polygon.layer, polygon.datatype))
        if name in polygons:
            polygons[name].append(polygon)
    labels = []
    for label in cell.get_labels():
        name = names.get((label.layer, label.texttype))
        if name in LABELS:
            labels.append((name, label.text, *label.origin))
    return polygons, labels


# ---------------------------------------------------------------------------
# Closed rings
# ---------------------------------------------------------------------------

@dataclass
class Ring:
    band:  gdstk.Polygon           # the tap of the ring
    holes: list[gdstk.Polygon]     # everything the band closes around

    @property
    def span(self) -> str:
        (x0, y0), (x1, y1) = self.band.bounding_box()
        return place((x0, y0, x1, y1))


def merged(pieces: list[gdstk.Polygon]) -> list[gdstk.Polygon]:
    """One polygon for each connected area.

    Boolean results may come back cut into abutting pieces (an AND of a ring
    with its implant does), so join them before counting pieces."""
    return gdstk.boolean(pieces, [], "or")


def closed_rings(region: list[gdstk.Polygon]) -> list[Ring]:
    """Each connected piece of the region that closes around some area."""
    rings = []
    for band in merged(region):
        (x0, y0), (x1, y1) = band.bounding_box()
        if math.isclose(band.area(), (x1 - x0) * (y1 - y0)):
            continue
        # Boolean results carry no holes, so what the band encloses comes back
        # as pieces of the grown box that stay inside the band's own box
        frame = gdstk.rectangle((x0 - MARGIN_NM, y0 - MARGIN_NM), (x1 + MARGIN_NM, y1 + MARGIN_NM))
        holes = []
        for piece in merged(gdstk.boolean(frame, band, "not")):
            (px0, py0), (px1, py1) = piece.bounding_box()
            if x0 <= px0 and y0 <= py0 and px1 <= x1 and py1 <= y1:
                holes.append(piece)
        if holes:
            rings.append(Ring(band, holes))
    return rings


def outermost(rings: list[Ring]) -> Ring | None:
    return max(rings, key=lambda ring: area(ring.holes), default=None)


def outside(shapes: list[gdstk.Polygon], holes: list[gdstk.Polygon]) -> list[gdstk.Polygon]:
    return [piece for piece in merged(gdstk.boolean(shapes, holes, "not")) if piece.area() > 0]


def place(box: Box) -> str:
    x0, y0, x1, y1 = (value / 1000 for value in box)
    return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) um"


def places(pieces: list[gdstk.Polygon]) -> str:
    boxes = sorted((x0, y0, x1, y1) for (x0, y0), (x1, y1)
                   in (piece.bounding_box() for piece in pieces))
    text = ", ".join(place(box) for box in boxes[:MAX_PLACES])
    if len(boxes) > MAX_PLACES:
        text += f" and {len(boxes) - MAX_PLACES} more"
    return f"at {text}"


def largest(region: list[gdstk.Polygon]) -> str:
    box = max(((x0, y0, x1, y1) for (x0, y0), (x1, y1)
               in (piece.bounding_box() for piece in merged(region))),
              key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return place(box)


# ---------------------------------------------------------------------------
# Nets through the conductor stack
# ---------------------------------------------------------------------------

def net_of(stack: list[Layer], start: int) -> list[set[int]]:
    """Shapes of each stack layer joined to one ring band.

    The bands share the tap layer but are never joined to each other there:
    they are different diffusions, even where they abut."""
    reached: list[set[int]] = [set() for _ in stack]
    reached[0].add(start)
    todo = [(0, start)]
    while todo:
        level, number = todo.pop()
        shape = stack[level].shapes[number]
        found = []
        if level % 2:
            below = stack[level - 1].overlapping(shape)
            above = stack[level + 1].overlapping(shape)
            if below and above:
                found = [(level - 1, n) for n in below] + [(level + 1, n) for n in above]
        else:
            if level:
                found = [(level, n) for n in stack[level].touching(shape)]
            for cut in (level - 1, level + 1):
                if 0 <= cut < len(stack):
                    found += [(cut, n) for n in stack[cut].overlapping(shape)]
        for step in found:
            if step[1] not in reached[step[0]]:
                reached[step[0]].add(step[1])
                todo.append(step)
    return reached


def net_labels(stack: list[Layer], net: list[set[int]],
               labels: list[tuple[str, str, float, float]]) -> set[str]:
    texts = set()
    for layer, text, x, y in labels:
        level = STACK.index(LABELS[layer])
        if any(n in net[level] for n in stack[level].under(x, y)):
            texts.add(text)
    return texts


def tie_problems(name: str, ring: Ring, texts: set[str], wanted: str, other: str) -> list[str]:
    if wanted not in texts:
        carried = f"labels on its net: {', '.join(sorted(texts))}" if texts else "no label on its net"
        return [f"{name} {ring.span} is not joined to a label {wanted}; {carried}"]
    if other in texts:
        return [f"{name} {ring.span} is joined to a label {other} as well as {wanted}"]
    return []


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check_guard_ring(gds_path: str | Path, cell_name: str, kit: Kit) -> list[str]:
    """Problems of the cell's guard rings; an empty list is a pass."""
    polygons, labels = read_cell(gds_path, cell_name, kit_layers(kit))
    tap   = polygons["tap.drawing"]
    diff  = polygons["diff.drawing"]
    nwell = polygons["nwell.drawing"]
    problems = []

    # substrate-tap ring
    ptap = gdstk.boolean(gdstk.boolean(tap, polygons["psdm.drawing"], "and"), nwell, "not")
    substrate = outermost(closed_rings(ptap))
    if substrate is None:
        found = f"largest p+ tap piece {largest(ptap)}" if ptap else "no p+ tap outside nwell"
        problems.append(f"no closed {SUBSTRATE} (p+ tap outside nwell); {found}")

    # n-well tap ring, inside the substrate ring
    ntap = gdstk.boolean(gdstk.boolean(tap, polygons["nsdm.drawing"], "and"), nwell, "and")
    well_rings = closed_rings(ntap)
    if substrate is not None:
        well = outermost([ring for ring in well_rings if not outside([ring.band], substrate.holes)])
    else:
        well = outermost(well_rings)
    if well is None:
        if substrate is not None and well_rings:
            found = f"{outermost(well_rings).span} lies outside it"
            problems.append(f"no closed {WELL} inside the {SUBSTRATE}; the one at {found}")
        else:
            found = f"largest n+ tap piece {largest(ntap)}" if ntap else "no n+ tap inside nwell"
            problems.append(f"no closed {WELL} (n+ tap inside nwell); {found}")

    # devices inside the rings
    if substrate is not None:
        for name in ("diff.drawing", "poly.drawing"):
            stray = outside(polygons[name], substrate.holes)
            if stray:
                problems.append(f"{name.split('.')[0]} outside the {SUBSTRATE} {places(stray)}")
    if well is not None:
        stray = outside(gdstk.boolean(diff, polygons["psdm.drawing"], "and"), well.holes)
        if stray:
            problems.append(f"p+ diff outside the {WELL} {places(stray)}")

    # ties to vss and vdd
    ties = [(name, ring, wanted, other) for name, ring, wanted, other
            in ((SUBSTRATE, substrate, "vss", "vdd"), (WELL, well, "vdd", "vss"))
            if ring is not None]
    if ties:
        stack = [Layer([ring.band for _, ring, _, _ in ties])]
        stack += [Layer(polygons[name]) for name in STACK[1:]]
        nets: list[list[set[int]]] = []
        for start, (name, ring, wanted, other) in enumerate(ties):
            net = next((net for net in nets if start in net[0]), None) or net_of(stack, start)
            nets.append(net)
            texts = net_labels(stack, net, labels)
            problems += tie_problems(name, ring, texts, wanted, other)
    return problems


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bfd.checks.guard_ring",
                                     description="check the guard rings of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        problems = check_guard_ring(args.gds, args.cell, load_kit("sky130"))
    except (GuardRingError, KitError) as error:
        print(f"guard ring: {error}", file=sys.stderr)
        return 2
    if not problems:
        print("guard ring: pass")
        return 0
    for problem in problems:
        print(f"guard ring: {problem}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
