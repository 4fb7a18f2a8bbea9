# ---------------------------------------------------------------------------
# cell.py -- one cell: devices, nets, shapes and pins
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

from bfd.kits import Kit


class LayoutError(ValueError):
    """Geometry that the generator refuses to draw."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0:    int
    y0:    int
    x1:    int
    y1:    int

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self, axis_x: int) -> "Rect":
        return Rect(self.layer, 2 * axis_x - self.x1, self.y0, 2 * axis_x - self.x0, self.y1)


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str            # nmos or pmos
    drain:  str
    gate:   str
    source: str
    body:   str
    w_nm:   int
    l_nm:   int
    ad_nm2: int = 0        # drain and source junction area and perimeter
    as_nm2: int = 0
    pd_nm:  int = 0
    ps_nm:  int = 0


@dataclass(frozen=True)
class Resistor:
    name:   str
    kind:   str            # key of the kit's resistor models
    first:  str
    second: str
    w_nm:   int
    l_nm:   int


@dataclass(frozen=True)
class Pin:
    name:      str
    layer:     str         # met1 or met2
    rect:      Rect
    direction: str         # INPUT, OUTPUT, INOUT
    use:       str         # SIGNAL, POWER, GROUND


@dataclass
class Cell:
    name:    str
    kit:     Kit
    ports:   list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)
    shapes:  list[Rect]   = field(default_factory=list)
    pins:    list[Pin]    = field(default_factory=list)
    nets:    set[str]     = field(default_factory=set)

    # -----------------------------------------------------------------------
    # Drawing
    # -----------------------------------------------------------------------

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        grid = self.kit.grid_nm
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {x0},{y0} {x1},{y1}")
        for value in (x0, y0, x1, y1):
            if value % grid:
                raise LayoutError(f"{self.name}: {layer} edge {value} nm is off the {grid} nm grid")
        shape = Rect(layer, x0, y0, x1, y1)
        self.shapes.append(shape)
        return shape

    def device(self, kind: str, drain: str, gate: str, source: str, body: str,
               w_nm: int, l_nm: int, junctions: tuple[int, int, int, int] = (0, 0, 0, 0)
               ) -> Device:
        if kind not in self.kit.devices:
            raise LayoutError(f"{self.name}: unknown device kind {kind}")
        name = f"M{len(self.devices) + 1}"
        record = Device(name, kind, drain, gate, source, body, w_nm, l_nm, *junctions)
        self.devices.append(record)
        self.nets.update((drain, gate, source, body))
        return record

    def resistor(self, kind: str, first: str, second: str, w_nm: int, l_nm: int) -> Resistor:
        if kind not in self.kit.resistors:
            raise LayoutError(f"{self.name}: unknown resistor kind {kind}")
        record = Resistor(f"R{len(self.resistors) + 1}", kind, first, second, w_nm, l_nm)
        self.resistors.append(record)
        self.nets.update((first, second))
        return record

    def pin(self, name: str, layer: str, rect: Rect, direction: str = "INPUT",
            use: str = "SIGNAL") -> Pin:
        if name not in self.ports:
            raise LayoutError(f"{self.name}: pin {name} is not a port")
        record = Pin(name, layer, rect, direction, use)
        self.pins.append(record)
        return record

    # -----------------------------------------------------------------------
    # Queries
    # -----------------------------------------------------------------------

    def bbox(self) -> tuple[int, int, int, int]:
        if not self.shapes:
            raise LayoutError(f"{self.name}: no shapes")
        return (min(s.x0 for s in self.shapes), min(s.y0 for s in self.shapes),
                max(s.x1 for s in self.shapes), max(s.y1 for s in self.shapes))

    def layer_shapes(self, layer: str) -> list[Rect]:
        return [s for s in self.shapes if s.layer == layer]

    def check_ports(self) -> None:
        pinned = {p.name for p in self.pins}
        missing = [p for p in self.ports if p not in pinned]
        if missing:
            raise LayoutError(f"{self.name}: ports without a pin: {', '.join(missing)}")
        unused = [p for p in self.ports if p not in self.nets]
        if unused:
            raise LayoutError(f"{self.name}: ports that no device uses: {', '.join(unused)}")

    def move_origin(self) -> None:
        """Shift every shape so that the bounding box starts at 0, 0."""
        x0, y0, _, _ = self.bbox()
        self.shapes = [s.moved(-x0, -y0) for s in self.shapes]
        self.pins = [Pin(p.name, p.layer, p.rect.moved(-x0, -y0), p.direction, p.use)
                     for p in self.pins]
