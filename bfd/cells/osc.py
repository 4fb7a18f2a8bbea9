# ---------------------------------------------------------------------------
# osc.py -- ring pair with filtered supplies and guard ring
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from bfd.cells.ring import RingBuilder, RingDesign
from bfd.kits import Kit
from bfd.layout.cell import Cell, LayoutError, Pin, Rect
from bfd.layout.primitives import (Pitches, cut_column, cut_row, guard_ring, hwire, mos_strip,
                                   snap_up, tap_strip, via1, vwire)

SIDES = ("a", "b")


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class OscDesign:
    """Sizes of the pair around its two rings, in nm."""
    ring:          RingDesign = RingDesign()
    decap_rows:    int = 4              # gate rows of the MOS decoupling of each ring
    decap_w:       int = 8000
    decap_l:       int = 2000
    resistor_w:    int = 12000          # poly resistor in each ring's vdd
    resistor_l:    int = 4600
    decap_cut_space: int = 800          # cuts spread out to keep the extracted network small
    bar_cut_space: int = 0              # contacts of the poly bars; 0 is the rule's least
    strap_every:   int = 3              # met2 straps on every n-th source and drain column
    column_width:  int = 2300           # vss column between the ring and the axis
    guard_margin:  int = 1500           # halves to the n-well ring's well
    guard_cut_space: int = 2000

    def __post_init__(self):
        if self.decap_rows < 1 or self.decap_rows % 2:
            raise LayoutError("osc: the decoupling needs an even number of rows from 2")


def ring_net(net: str) -> str:
    """Net of the half that a net of the ring becomes."""
    return "vdd_local" if net == "vdd" else net


def side_net(net: str, side: str) -> str:
    """Net of the pair that a net of one half becomes."""
    if net in ("vdd", "vss"):
        return net
    if net == "vdd_local":
        return f"vdd_{side}"
    if net == "enable":
        return f"enable_{side}"
    if net == "out":
        return f"osc_{side}"
    if net.startswith("code["):
        return f"code_{side}{net[4:]}"
    return f"{side}_{net}"


def osc_ports(bits: int) -> list[str]:
    return (["enable_a", "enable_b"]
            + [f"code_a[{b}]" for b in range(bits)] + [f"code_b[{b}]" for b in range(bits)]
            + ["osc_a", "osc_b", "vdd", "vss"])


def copy_into(target: Cell, source: Cell, place: Callable[[Rect], Rect],
              net: Callable[[str], str], pins: dict[str, str] | None = None) -> None:
    """Shapes, devices, resistors and chosen pins of source, placed in target."""
    for shape in source.shapes:
        moved = place(shape)
        target.rect(moved.layer, moved.x0, moved.y0, moved.x1, moved.y1)
    for d in source.devices:
        target.device(d.kind, net(d.drain), net(d.gate), net(d.source), net(d.body),
                      d.w_nm, d.l_nm, (d.ad_nm2, d.as_nm2, d.pd_nm, d.ps_nm))
    for r in source.resistors:
        target.resistor(r.kind, net(r.first), net(r.second), r.w_nm, r.l_nm)
    for pin in source.pins:
        if pins is not None and pin.name in pins:
            target.pins.append(Pin(pins[pin.name], pin.layer, place(pin.rect),
                                   pin.direction, pin.use))


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

class OscBuilder:
    """Draws bfd_osc: ring A, its mirror image B and the shared guard ring."""

    def __init__(self, kit: Kit, design: OscDesign, name: str = "bfd_osc"):
        self.kit = kit
        self.design = design
        self.rule = kit.rule
        self.grid = kit.grid_nm
        self.cell = Cell(name, kit, osc_ports(design.ring.bits))

    # -----------------------------------------------------------------------
    # One half: ring, decoupling, resistor and vss column
    # -----------------------------------------------------------------------

    def half(self) -> Cell:
        d, rule = self.design, self.rule
        ring = RingBuilder(self.kit, d.ring, "ring")
        ring_cell = ring.build()
        half = Cell("half", self.kit, [])
        p = Pitches.of(half)
        copy_into(half, ring_cell, lambda r: r, ring_net,
                  {pin.name: pin.name for pin in ring_cell.pins if pin.name not in ("vdd", "vss")})
        self.ring = ring
        s = ring.supply
        _, _, ring_x1, ring_y1 = ring_cell.bbox()
        rail_half = s["rail_width"] // 2
        x_left, x_right = s["x_left"], s["x_right"]
        tap_half = p.tap_height // 2
        grow = rule("implant.enclosure")
        bar_half = p.cut // 2 + rule("licon.8a")   # poly and li of a bar around its licons

        # vertical plan of the decoupling: bar, diff, tap, diff, bar, ...
        bar_gap = 400                       # licon row on the poly bar to the diffusion
        tap_gap = rule("difftap.3")
        y_bar = [snap_up(ring_y1 + 200, self.grid)]
        y_tap = []
        rows = []                           # bottom of diffusion, side of its bar, its tap
        for _ in range(d.decap_rows // 2):
            bottom = y_bar[-1] + bar_gap
            tap_y0 = bottom + d.decap_w + tap_gap
            y_tap.append(tap_y0 + tap_half)
            rows.append((bottom, "below", y_tap[-1]))
            second = tap_y0 + p.tap_height + tap_gap
            rows.append((second, "above", y_tap[-1]))
            y_bar.append(second + d.decap_w + bar_gap)

        # gates across the row, clear of the supply columns
        x_d0 = s["x_vdd"] + 700
        span = s["x_vss"] - 700 - x_d0
        pitch = d.decap_l + p.inner_region
        gates = (span - 2 * p.end_region + p.inner_region) // pitch
        if gates < 1:
            raise LayoutError("osc: no decoupling gate fits beside the ring")
        width = 2 * p.end_region + gates * d.decap_l + (gates - 1) * p.inner_region
        x_d0 += (span - width) // 2
        x_d0 -= x_d0 % self.grid

        # decoupling rows: gates on vdd_local, sources, drains and body on vss
        li_half = p.li_width // 2
        to_bar = bar_gap + bar_half
        for bottom, bar, y_rail in rows:
            strip = mos_strip(half, "nmos", x_d0, bottom, d.decap_w, d.decap_l,
                              ["vss"] * (gates + 1), ["vdd_local"] * gates, "vss",
                              endcap_low=to_bar if bar == "below" else None,
                              endcap_high=to_bar if bar == "above" else None,
                              cut_space=d.decap_cut_space)
            for rx in strip.region_x:
                cuts = cut_column(half, "mcon", rx, strip.cut_y0, strip.cut_y1,
                                  d.decap_cut_space)
                if bar == "below":
                    half.rect("li", rx - li_half, strip.cut_y1, rx + li_half, y_rail)
                    vwire(half, "met1", rx, cuts[0].y0 - rule("m1.5"), y_rail, p.track_width)
                else:
                    half.rect("li", rx - li_half, y_rail, rx + li_half, strip.cut_y0)
                    vwire(half, "met1", rx, y_rail, cuts[-1].y1 + rule("m1.5"), p.track_width)

        # poly bars with their contacts, li and met1 on vdd_local
        gate_x0 = x_d0 + p.end_region
        gate_x1 = x_d0 + width - p.end_region
        bar_metal = 370
        for y in y_bar:
            half.rect("poly", gate_x0, y - bar_half, gate_x1, y + bar_half)
            cut_row(half, "licon", y, gate_x0 + 80, gate_x1 - 80, d.bar_cut_space)
            half.rect("npc", gate_x0 - 20, y - bar_half - 20, gate_x1 + 20, y + bar_half + 20)
            half.rect("li", gate_x0, y - bar_half, gate_x1, y + bar_half)
            cut_row(half, "mcon", y, gate_x0 + 100, gate_x1 - 100, d.bar_cut_space)
            hwire(half, "met1", x_left, x_right, y, bar_metal)

        # substrate taps between row pairs, with their vss rails
        x_c0 = s["x_vss"] - p.track_width // 2
        x_c1 = x_c0 + d.column_width
        for y in y_tap:
            _, li = tap_strip(half, "ptap", x_left, x_right, y, implant=False, space=600)
            cut_row(half, "mcon", y, li.x0, li.x1, 600)
            hwire(half, "met1", x_left, x_c1 - 100, y, s["rail_width"])
            half.rect("psdm", x_left - grow, y - tap_half - grow, x_right + grow,
                      y + tap_half + grow)

        # The lowest bar joins the ring's vdd rail over its whole length, so the
        # charge of every stage comes from the decoupling by the shortest path
        half.rect("met1", x_left, s["y_vdd"] - rail_half, x_right, y_bar[0] + bar_metal // 2)

        # The decoupling meets the ring on met2 straps at every third source
        # column of the row, vss from the ring's rail between the rows to every
        # tap, and at every third drain column, vdd from the ring's rail to
        # every bar. Rails alone left 12 ohm between the ring and the
        # decoupling, more than its reactance at the harmonics. A strap on
        # every column saved under 1 ohm more at a third more simulation time.
        top_bar = y_bar[-1]
        for x in ring.source_x[::d.strap_every]:
            vwire(half, "met2", x, s["y_vss"], y_tap[-1], p.track_width)
            for y in [s["y_vss"]] + y_tap:
                via1(half, x, y)
        vdd_x = [x for x in ring.drain_x.values()
                 if x_d0 < x < x_d0 + width and x not in ring.source_x]
        for x in sorted(vdd_x)[::d.strap_every]:
            vwire(half, "met2", x, s["y_vdd"], top_bar, p.track_width)
            for y in [s["y_vdd"]] + y_bar:
                via1(half, x, y)
        vwire(half, "met2", s["x_vdd"], s["y_vdd"], top_bar, p.track_width)
        for y in y_bar:
            via1(half, s["x_vdd"], y)

        # Poly resistor above the top bar, current upwards: the lower terminal
        # sits on the top bar, the upper one takes the strap from the vdd pin
        terminal = 1200
        r_x1 = x_right - 1500
        r_x0 = r_x1 - d.resistor_w
        pad_y0 = snap_up(top_bar + 600, self.grid)
        body_y0 = pad_y0 + terminal
        body_y1 = body_y0 + d.resistor_l
        pad_y1 = body_y1 + terminal
        half.rect("poly", r_x0, pad_y0, r_x1, pad_y1)
        half.rect("polyres", r_x0, body_y0, r_x1, body_y1)
        for y0 in (pad_y0, body_y1):
            y_lo, y_hi = y0 + 80, y0 + terminal - 80
            for cy in range(y_lo + 85, y_hi - 85 + 1, 340):
                cut_row(half, "licon", cy, r_x0 + 80, r_x1 - 80)
            half.rect("npc", r_x0 - 100, y0 - 100, r_x1 + 100, y0 + terminal + 100)
            half.rect("li", r_x0, y_lo - 80, r_x1, y_hi + 80)
            for cy in range(y_lo + 100, y_hi - 200, 360):
                cut_row(half, "mcon", cy + 85, r_x0 + 100, r_x1 - 100)
            half.rect("met1", r_x0, y0, r_x1, y0 + terminal)
        half.resistor("poly", "vdd", "vdd_local", d.resistor_w, d.resistor_l)
        half.rect("met1", r_x0, top_bar - bar_metal // 2, r_x0 + terminal, pad_y0)
        self.resistor_inner = (r_x1, body_y1 + terminal // 2)

        # vss column: ring rails and decoupling taps to the bridge at the top
        for y in (s["y_vss_bottom"], s["y_vss"]):
            hwire(half, "met1", x_right - 200, x_c1 - 100, y, s["rail_width"])
        y_column_top = pad_y1 + 1000
        half.rect("met2", x_c0, s["y_vss_bottom"] - rail_half, x_c1, y_column_top)
        for y in [s["y_vss_bottom"], s["y_vss"]] + y_tap:
            for x in range(x_c0 + 400, x_c1 - 400, 400):
                half.rect("via", x, y - 75, x + 150, y + 75)
        self.column = (x_c0, x_c1, y_column_top)
        return half

    # -----------------------------------------------------------------------
    # Pair
    # -----------------------------------------------------------------------

    def build(self) -> Cell:
        d, rule = self.design, self.rule
        cell = self.cell
        half = self.half()
        p = Pitches.of(cell)
        bits = d.ring.bits
        x_c0, x_c1, y_column_top = self.column
        axis = snap_up(x_c1 + 250, self.grid)

        def mirror(r: Rect) -> Rect:
            return r.mirrored(axis)

        pin_names = {"enable": "enable", "out": "out"}
        pin_names.update({f"code[{b}]": f"code[{b}]" for b in range(bits)})
        for side, place in (("a", lambda r: r), ("b", mirror)):
            copy_into(cell, half, place, lambda net, side=side: side_net(net, side),
                      {name: side_net(name, side) for name in pin_names})

        # vdd strap across the axis, the vdd pin in its middle
        x_in, y_strap = self.resistor_inner
        strap = hwire(cell, "met1", x_in - 200, 2 * axis - x_in + 200, y_strap, 480)
        vdd_pin = Rect("met1", axis - 500, strap.y0, axis + 500, strap.y1)

        # vss bridge between the columns, the vss pin in its middle
        y_bridge = y_column_top - 240
        bridge = cell.rect("met2", x_c0, y_bridge - 240, 2 * axis - x_c0, y_bridge + 240)
        vss_pin = Rect("met2", axis - 500, bridge.y0, axis + 500, bridge.y1)

        # guard rings around both halves
        x0, y0, x1, y1 = cell.bbox()
        margin = d.guard_margin
        h = p.tap_height
        well_grow = (rule("nwell.1") - h + 1) // 2
        well_grow += well_grow % self.grid
        n_box = (x0 - margin - well_grow - h, y0 - margin - well_grow - h,
                 x1 + margin + well_grow + h, y1 + margin + well_grow + h)
        n_box = tuple(v - v % self.grid for v in n_box)
        metal_w = 480
        guard_ring(cell, "ntap", *n_box, metal_w, d.guard_cut_space)
        outer = (n_box[0] - well_grow, n_box[1] - well_grow, n_box[2] + well_grow,
                 n_box[3] + well_grow)
        inner = (n_box[0] + h + well_grow, n_box[1] + h + well_grow,
                 n_box[2] - h - well_grow, n_box[3] - h - well_grow)
        cell.rect("nwell", outer[0], outer[1], outer[2], inner[1])
        cell.rect("nwell", outer[0], inner[3], outer[2], outer[3])
        cell.rect("nwell", outer[0], inner[1], inner[0], inner[3])
        cell.rect("nwell", inner[2], inner[1], outer[2], inner[3])
        p_gap = 600
        p_box = (outer[0] - p_gap - h, outer[1] - p_gap - h, outer[2] + p_gap + h,
                 outer[3] + p_gap + h)
        guard_ring(cell, "ptap", *p_box, metal_w, d.guard_cut_space)

        # pins joined to the guard rings
        n_top = n_box[3] - h // 2
        p_top = p_box[3] - h // 2
        cell.rect("met1", axis - 240, strap.y0, axis + 240, n_top)
        cell.rect("met2", axis - 300, bridge.y0, axis + 300, p_top + 240)
        for x in (axis - 160, axis + 160):
            cell.rect("via", x - 75, p_top - 75, x + 75, p_top + 75)
        cell.pins.append(Pin("vdd", "met1", vdd_pin, "INOUT", "POWER"))
        cell.pins.append(Pin("vss", "met2", vss_pin, "INOUT", "GROUND"))

        # placement facts for benches, faults and studies, before the origin moves
        shift_x, shift_y = cell.bbox()[:2]
        self.placement = {
            "unit": "nm", "axis": axis - shift_x,
            "ring_a": {"drain_x": {k: v - shift_x for k, v in self.ring.drain_x.items()},
                       "gate_x": {k: [v - shift_x for v in vs]
                                  for k, vs in self.ring.gate_x.items()},
                       "levels": {k: v - shift_y for k, v in self.ring.levels.items()}},
        }
        cell.move_origin()
        cell.check_ports()
        return cell


def build_osc(kit: Kit, design: OscDesign | None = None, name: str = "bfd_osc") -> Cell:
    return OscBuilder(kit, design or OscDesign(), name).build()
