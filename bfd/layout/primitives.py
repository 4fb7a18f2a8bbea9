# ---------------------------------------------------------------------------
# primitives.py -- MOS strips, varactors, contacts, taps and wires
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from bfd.layout.cell import Cell, LayoutError, Rect


def snap_up(value: int, grid: int) -> int:
    return -(-value // grid) * grid


# ---------------------------------------------------------------------------
# Derived dimensions
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pitches:
    """Dimensions derived from the kit's rules, in nm."""
    cut:          int   # licon and mcon edge
    cut_space:    int   # licon to licon
    end_region:   int   # diffusion beyond the outer gate
    inner_region: int   # contacted diffusion between two gates
    li_width:     int
    li_overlap:   int   # li beyond a licon
    track_width:  int   # met1 that holds an mcon and a via
    track_pitch:  int
    via:          int
    via_overlap:  int   # metal beyond a via along the wire
    tap_height:   int

    @classmethod
    def of(cls, cell: Cell) -> "Pitches":
        rule, grid = cell.kit.rule, cell.kit.grid_nm
        cut = rule("licon.1")
        end = max(rule("poly.7"), rule("licon.5") + cut + rule("licon.11"))
        via = rule("via.1a")
        track = max(via + 2 * rule("via.4a"), cut + 2 * rule("m1.4"),
                    via + 2 * rule("m2.4"))
        return cls(
            cut          = cut,
            cut_space    = rule("licon.2"),
            end_region   = snap_up(end, grid),
            inner_region = snap_up(2 * rule("licon.11") + cut, grid),
            li_width     = max(rule("li.1"), cut),
            li_overlap   = rule("li.5"),
            track_width  = snap_up(track, grid),
            track_pitch  = snap_up(track + max(rule("m1.2"), rule("m2.2")) + 2 * grid, grid),
            via          = via,
            via_overlap  = max(rule("via.5a"), rule("m2.5")),
            tap_height   = snap_up(cut + 2 * rule("licon.7"), grid),
        )


# ---------------------------------------------------------------------------
# Cuts and wires
# ---------------------------------------------------------------------------

def _cut_starts(cell: Cell, layer: str, low: int, high: int,
                space: int | None) -> tuple[int, list[int]]:
    """Size and lower edges of as many cuts as fit between low and high."""
    p = Pitches.of(cell)
    least = p.cut_space if layer == "licon" else cell.kit.rule("ct.2")
    size, space = p.cut, max(space or least, least)
    count = (high - low + space) // (size + space)
    if count < 1:
        raise LayoutError(f"{cell.name}: no {layer} fits between {low} and {high}")
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2
    start -= start % cell.kit.grid_nm
    return size, [start + index * (size + space) for index in range(count)]


def cut_column(cell: Cell, layer: str, x_center: int, y0: int, y1: int,
               space: int | None = None) -> list[Rect]:
    """Square cuts between y0 and y1, centred, at the given or least spacing."""
    size, starts = _cut_starts(cell, layer, y0, y1, space)
    half = size // 2
    return [cell.rect(layer, x_center - half, y, x_center + half, y + size) for y in starts]


def cut_column_mcon(cell: Cell, x_center: int, y0: int, y1: int) -> list[Rect]:
    """Mcons over a contact column whose licons span y0 to y1."""
    return cut_column(cell, "mcon", x_center, y0, y1)


def cut_row(cell: Cell, layer: str, y_center: int, x0: int, x1: int,
            space: int | None = None) -> list[Rect]:
    """Square cuts between x0 and x1, centred, at the given or least spacing."""
    size, starts = _cut_starts(cell, layer, x0, x1, space)
    half = size // 2
    return [cell.rect(layer, x, y_center - half, x + size, y_center + half) for x in starts]


def hwire(cell: Cell, layer: str, x0: int, x1: int, y_center: int, width: int) -> Rect:
    half = width // 2
    return cell.rect(layer, min(x0, x1), y_center - half, max(x0, x1), y_center + width - half)


def vwire(cell: Cell, layer: str, x_center: int, y0: int, y1: int, width: int) -> Rect:
    half = width // 2
    return cell.rect(layer, x_center - half, min(y0, y1), x_center + width - half, max(y0, y1))


def mcon(cell: Cell, x: int, y: int) -> Rect:
    """One li-to-met1 cut; the caller draws the li and met1 around it."""
    half = cell.kit.rule("ct.1") // 2
    return cell.rect("mcon", x - half, y - half, x + half, y + half)


def via1(cell: Cell, x: int, y: int, vertical: bool = True) -> Rect:
    """One met1-to-met2 cut with its met2 landing; met1 is the caller's."""
    p = Pitches.of(cell)
    half = p.via // 2
    cut = cell.rect("via", x - half, y - half, x + half, y + half)
    side = cell.kit.rule("m2.4")
    run = p.via_overlap
    if vertical:
        cell.rect("met2", x - half - side, y - half - run, x + half + side, y + half + run)
    else:
        cell.rect("met2", x - half - run, y - half - side, x + half + run, y + half + side)
    return cut


def poly_contact(cell: Cell, x: int, y0: int, npc: bool = True) -> Rect:
    """Licon on a poly pad at x, bottom edge y0; returns the li landing."""
    rule = cell.kit.rule
    size = rule("licon.1")
    half = size // 2
    cell.rect("licon", x - half, y0, x + half, y0 + size)
    pad = rule("licon.8a")
    cell.rect("poly", x - half - pad, y0 - pad, x + half + pad, y0 + size + pad)
    if npc:
        grow = rule("licon.15")
        cell.rect("npc", x - half - grow, y0 - grow, x + half + grow, y0 + size + grow)
    overlap = rule("li.5")
    return cell.rect("li", x - half, y0 - overlap, x + half, y0 + size + overlap)


# ---------------------------------------------------------------------------
# MOS strip
# ---------------------------------------------------------------------------

@dataclass
class Strip:
    diff:        Rect
    region_x:    list[int]          # centre of each source or drain region
    region_net:  list[str]
    contacted:   list[bool]
    gate_x:      list[int]          # centre of each gate
    gate_net:    list[str]
    cut_y0:      int                # extent of the contact columns
    cut_y1:      int


def mos_strip(cell: Cell, kind: str, x0: int, y0: int, width: int, length: int,
              regions: list[str], gates: list[str], body: str,
              contacted: list[bool] | None = None, implant: bool = True,
              endcap_low: int | None = None, endcap_high: int | None = None,
              cut_space: int | None = None) -> Strip:
    """A diffusion strip crossed by gates; regions and gates alternate."""
    if len(regions) != len(gates) + 1 or not gates:
        raise LayoutError(f"{cell.name}: a strip needs one more region than gates")
    rule = cell.kit.rule
    p = Pitches.of(cell)
    if width < rule("difftap.2"):
        raise LayoutError(f"{cell.name}: gate width {width} nm is under the minimum")
    if length < rule("poly.1a"):
        raise LayoutError(f"{cell.name}: gate length {length} nm is under the minimum")
    contacted = contacted or [True] * len(regions)

    # diffusion and gates
    total = 2 * p.end_region + len(gates) * length + (len(gates) - 1) * p.inner_region
    diff = cell.rect("diff", x0, y0, x0 + total, y0 + width)
    endcap = rule("poly.8")
    low = y0 - (endcap if endcap_low is None else endcap_low)
    high = y0 + width + (endcap if endcap_high is None else endcap_high)
    region_x, gate_x = [], []
    x = x0
    for index, gate in enumerate(gates):
        step = p.end_region if index == 0 else p.inner_region
        region_x.append(x + step // 2 if index else x0 + p.end_region - rule("licon.11") - p.cut // 2)
        x += step
        cell.rect("poly", x, low, x + length, high)
        gate_x.append(x + length // 2)
        x += length
    region_x.append(x + rule("licon.11") + p.cut // 2)

    # contact columns, with the wider overlap of the diffusion along the column
    cut_y0 = y0 + rule("licon.5c")
    cut_y1 = y0 + width - rule("licon.5c")
    column_y0, column_y1 = None, None
    for index, net in enumerate(regions):
        if not contacted[index]:
            continue
        cuts = cut_column(cell, "licon", region_x[index], cut_y0, cut_y1, cut_space)
        column_y0, column_y1 = cuts[0].y0, cuts[-1].y1
        half = p.li_width // 2
        cell.rect("li", region_x[index] - half, column_y0 - p.li_overlap,
                  region_x[index] + half, column_y1 + p.li_overlap)

    # implant
    if implant:
        grow = rule("implant.enclosure")
        cell.rect("nsdm" if kind == "nmos" else "psdm",
                  diff.x0 - grow, diff.y0 - grow, diff.x1 + grow, diff.y1 + grow)

    # Devices, one a gate. A region between two gates is shared, so each
    # device takes half of its area and perimeter, as the extraction does.
    lengths = [p.end_region] + [p.inner_region] * (len(gates) - 1) + [p.end_region]
    def junction(index: int) -> tuple[int, int]:
        share = 1 if index in (0, len(gates)) else 2
        return (lengths[index] * width // share, 2 * (lengths[index] + width) // share)
    for index, gate in enumerate(gates):
        area_s, perimeter_s = junction(index)
        area_d, perimeter_d = junction(index + 1)
        cell.device(kind, regions[index + 1], gate, regions[index], body, width, length,
                    (area_d, area_s, perimeter_d, perimeter_s))

    return Strip(diff, region_x, list(regions), list(contacted), gate_x, list(gates),
                 column_y0 if column_y0 is not None else cut_y0,
                 column_y1 if column_y1 is not None else cut_y1)


def varactor(cell: Cell, x_center: int, y0: int, width: int, length: int,
             line: str, node: str, body: str) -> Strip:
    """NMOS varactor unit: gate on the node, source and drain on the line.

    The gate poly is left to the caller, which runs one stripe through a
    column of units, so the unit's own poly stops at the diffusion."""
    p = Pitches.of(cell)
    x0 = x_center - length // 2 - p.end_region
    return mos_strip(cell, "nmos", x0, y0, width, length, [line, line], [node], body,
                     implant=False, endcap_low=0, endcap_high=0)


# ---------------------------------------------------------------------------
# Taps and guard ring
# ---------------------------------------------------------------------------

def tap_strip(cell: Cell, kind: str, x0: int, x1: int, y_center: int,
              implant: bool = True, space: int | None = None) -> tuple[Rect, Rect]:
    """Substrate (ptap) or n-well (ntap) tap with its li; returns tap and li."""
    rule = cell.kit.rule
    p = Pitches.of(cell)
    half = p.tap_height // 2
    tap = cell.rect("tap", x0, y_center - half, x1, y_center + p.tap_height - half)
    inset = rule("licon.7")
    cuts = cut_row(cell, "licon", y_center, x0 + inset, x1 - inset, space)
    li = cell.rect("li", cuts[0].x0 - p.li_overlap, y_center - p.cut // 2,
                   cuts[-1].x1 + p.li_overlap, y_center + p.cut // 2)
    if implant:
        grow = rule("implant.enclosure")
        cell.rect("psdm" if kind == "ptap" else "nsdm",
                  tap.x0 - grow, tap.y0 - grow, tap.x1 + grow, tap.y1 + grow)
    return tap, li


def tap_column(cell: Cell, kind: str, x_center: int, y0: int, y1: int,
               implant: bool = True) -> tuple[Rect, Rect]:
    """Vertical tap; returns tap and li."""
    rule = cell.kit.rule
    p = Pitches.of(cell)
    half = p.tap_height // 2
    tap = cell.rect("tap", x_center - half, y0, x_center + p.tap_height - half, y1)
    inset = rule("licon.7")
    cuts = cut_column(cell, "licon", x_center, y0 + inset, y1 - inset)
    li = cell.rect("li", x_center - p.cut // 2, cuts[0].y0 - p.li_overlap,
                   x_center + p.cut // 2, cuts[-1].y1 + p.li_overlap)
    if implant:
        grow = rule("implant.enclosure")
        cell.rect("psdm" if kind == "ptap" else "nsdm",
                  tap.x0 - grow, tap.y0 - grow, tap.x1 + grow, tap.y1 + grow)
    return tap, li


def strap_mcons(cell: Cell, li: Rect, metal_width: int, space: int | None = None) -> Rect:
    """Met1 over a tap's li, tied to it by a row or column of mcons."""
    horizontal = li.width >= li.height
    if horizontal:
        y = (li.y0 + li.y1) // 2
        cut_row(cell, "mcon", y, li.x0, li.x1, space)
        return hwire(cell, "met1", li.x0, li.x1, y, metal_width)
    x = (li.x0 + li.x1) // 2
    cut_column(cell, "mcon", x, li.y0, li.y1, space)
    return vwire(cell, "met1", x, li.y0, li.y1, metal_width)


def guard_ring(cell: Cell, kind: str, x0: int, y0: int, x1: int, y1: int,
               metal_width: int, space: int | None = None) -> list[Rect]:
    """Closed tap ring whose outer edge is the given box; returns its met1.

    A space wider than the rule's spreads the cuts, which keeps the
    extracted network small where the ring carries no current."""
    p = Pitches.of(cell)
    rule = cell.kit.rule
    h = p.tap_height
    metal = []
    for y in (y0 + h // 2, y1 - h + h // 2):
        _, li = tap_strip(cell, kind, x0, x1, y, space=space)
        metal.append(strap_mcons(cell, li, metal_width, space))
    # side columns start clear of the corner cuts of the rows
    clear = h + rule("licon.2")
    for x in (x0 + h // 2, x1 - h + h // 2):
        cell.rect("tap", x - h // 2, y0, x - h // 2 + h, y1)
        cuts = cut_column(cell, "licon", x, y0 + clear, y1 - clear, space)
        li = cell.rect("li", x - p.cut // 2, cuts[0].y0 - p.li_overlap,
                       x + p.cut // 2, cuts[-1].y1 + p.li_overlap)
        grow = rule("implant.enclosure")
        cell.rect("psdm" if kind == "ptap" else "nsdm", x - h // 2 - grow, y0 - grow,
                  x - h // 2 + h + grow, y1 + grow)
        metal.append(strap_mcons(cell, li, metal_width, space))
    # metal across the corners
    for x in (x0, x1 - metal_width):
        cell.rect("met1", x, y0, x + metal_width, y1)
    return metal
