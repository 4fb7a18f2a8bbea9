# ---------------------------------------------------------------------------
# logic.py -- row cells of the block's logic
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from bfd.kits import Kit
from bfd.layout.cell import Cell, LayoutError
from bfd.layout.primitives import (Pitches, cut_column, cut_row, hwire, mcon, poly_contact,
                                   snap_up, tap_strip)

RAILS   = ("vdd", "vss")
OUTPUTS = ("y", "q", "gclk")
COPY    = "@"          # routing copy of a net: "ckb@lo" is net ckb on a track of its own


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class LogicDesign:
    """Device sizes and row plan of the logic cells, in nm."""
    nmos_w:      int = 420
    pmos_w:      int = 840
    length:      int = 150
    slot:        int = 340     # centre to centre of a region and the next gate
    track_pitch: int = 550
    tracks:      int = 7       # channel tracks of every cell in the row
    rail_w:      int = 520
    pin_length:  int = 440     # least met1 of a track segment


# ---------------------------------------------------------------------------
# Cell plans
# ---------------------------------------------------------------------------

# A plan is a row of slots, regions at even and gates at odd positions, each
# given as (NMOS net, PMOS net). None leaves the row without diffusion there,
# and "" is a region between two gates in series that takes no contact.

BREAK = (None, None)

PLANS: dict[str, tuple[list[str], list[tuple[str | None, str | None]]]] = {
    "bfd_inv": (["a", "y", "vdd", "vss"], [
        ("vss", "vdd"), ("a", "a"), ("y", "y"),
    ]),
    "bfd_nand2": (["a", "b", "y", "vdd", "vss"], [
        ("vss", "vdd"), ("a", "a"), ("", "y"), ("b", "b"), ("y", "vdd"),
    ]),
    "bfd_nor2": (["a", "b", "y", "vdd", "vss"], [
        ("vss", "vdd"), ("a", "a"), ("y", ""), ("b", "b"), ("vss", "y"),
    ]),
    # y = not (a b + an bn), with the input inverters sharing their rails
    "bfd_xor2": (["a", "b", "y", "vdd", "vss"], [
        ("bn", "bn"), ("b", "b"), ("vss", "vdd"), ("a", "a"), ("an", "an"),
        BREAK,
        ("vss", "mid"), ("a", "a"), ("", "vdd"), ("b", "b"), ("y", "mid"),
        ("bn", "bn"), ("", "y"), ("an", "an"), ("vss", "mid"),
    ]),
    # Master and slave latches with transmission gates; clear_n forces the
    # master's NAND and the slave's feedback NAND high, so q falls at once.
    # The clock's first inverter and the output inverter have two fingers.
    "bfd_dff": (["d", "clk", "clear_n", "q", "vdd", "vss"], [
        ("ckd", "ckd"), ("ckb", "ckb"), ("vss", "vdd"), ("clk", "clk"), ("ckb", "ckb"),
        ("clk", "clk"), ("vss", "vdd"),
        BREAK,
        ("d", "d"), ("ckb@lo", "ckd@hi"), ("m", "m"), ("ckd@lo", "ckb@hi"), ("mf", "mf"),
        ("mb", "mb"), ("vss", "vdd"),
        BREAK,
        ("vss", "mb"), ("clear_n", "clear_n"), ("", "vdd"), ("m", "m"), ("mb", "mb"),
        ("ckd@lo", "ckb@hi"), ("s", "s"), ("ckb@lo", "ckd@hi"), ("sf", "sf"),
        ("t", "t"), ("", "vdd"), ("clear_n", "clear_n"), ("vss", "sf"),
        BREAK,
        ("t", "t"), ("s", "s"), ("vss", "vdd"), ("s", "s"), ("q", "q"), ("s", "s"),
        ("vss", "vdd"),
    ]),
    # Latch open while clk is low, then gclk = clk and latched enable
    "bfd_clkgate": (["clk", "enable", "gclk", "vdd", "vss"], [
        ("ckb", "ckb"), ("clk", "clk"), ("vss", "vdd"), ("lb", "lb"), ("lf", "lf"),
        ("clk@lo", "ckb@hi"), ("l", "l"), ("ckb@lo", "clk@hi"), ("enable", "enable"),
        BREAK,
        ("lb", "lb"), ("l", "l"), ("vss", "vdd"), ("clk", "clk"), ("", "nb"), ("l", "l"),
        ("nb", "vdd"),
        BREAK,
        ("gclk", "gclk"), ("nb", "nb"), ("vss", "vdd"), ("nb", "nb"), ("gclk", "gclk"),
    ]),
}

CELLS = tuple(PLANS)

# Behavioural model of each cell, the body of its Verilog module
BEHAVIOUR = {
    "bfd_inv":     ["  assign y = ~a;"],
    "bfd_nand2":   ["  assign y = ~(a & b);"],
    "bfd_nor2":    ["  assign y = ~(a | b);"],
    "bfd_xor2":    ["  assign y = a ^ b;"],
    "bfd_dff":     ["  reg q;",
                    "  always @(posedge clk or negedge clear_n)",
                    "    if (!clear_n) q <= 1'b0;",
                    "    else q <= d;"],
    "bfd_clkgate": ["  reg latched;",
                    "  always @(clk or enable)",
                    "    if (!clk) latched = enable;",
                    "  assign gclk = clk & latched;"],
}


def net_of(name: str) -> str:
    return name.split(COPY)[0]


# ---------------------------------------------------------------------------
# Pins of the channel
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class ChannelPin:
    slot: int
    side: str          # "n" from below, "p" from above, "b" across the channel
    gate: bool


def channel_pins(plan: list[tuple[str | None, str | None]]) -> dict[str, list[ChannelPin]]:
    """Pins of each routing net; a net's own pins across the channel join all its copies."""
    pins: dict[str, list[ChannelPin]] = {}
    for slot, (n, p) in enumerate(plan):
        gate = slot % 2 == 1
        if n and n == p and n not in RAILS:
            pins.setdefault(n, []).append(ChannelPin(slot, "b", gate))
            continue
        for net, side in ((n, "n"), (p, "p")):
            if net and net not in RAILS:
                pins.setdefault(net, []).append(ChannelPin(slot, side, gate))
    for name in [name for name in pins if COPY in name]:
        pins[name] += [pin for pin in pins.get(net_of(name), []) if pin.side == "b"]
    return pins


def assign_tracks(spans: dict[str, tuple[int, int]], below: set[tuple[str, str]],
                  space: int, name: str, raised: set[str] = frozenset()) -> dict[str, int]:
    """Left-edge channel routing with vertical constraints, bottom track first.

    A pair (a, b) in below puts net a on a lower track than net b, and a
    net in raised keeps off the bottom track."""
    track_of: dict[str, int] = {}
    waiting = sorted(spans, key=lambda net: (spans[net][0], net))
    track = 0
    while waiting:
        end = None
        placed = []
        for net in waiting:
            low, high = spans[net]
            if end is not None and low < end + space:
                continue
            if track == 0 and net in raised:
                continue
            if any(a not in track_of or track_of[a] >= track
                   for a, b in below if b == net):
                continue
            track_of[net] = track
            placed.append(net)
            end = high
        if not placed and not (track == 0 and raised & set(waiting)):
            raise LayoutError(f"{name}: vertical constraints of the channel form a cycle "
                              f"among {', '.join(waiting)}")
        waiting = [net for net in waiting if net not in placed]
        track += 1
    return track_of


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

class LogicBuilder:
    """Draws one row cell of the logic from its plan."""

    def __init__(self, kit: Kit, name: str, design: LogicDesign | None = None):
        if name not in PLANS:
            raise LayoutError(f"unknown logic cell {name}; known: {', '.join(CELLS)}")
        self.kit = kit
        self.design = design or LogicDesign()
        self.rule = kit.rule
        ports, self.plan = PLANS[name]
        self.cell = Cell(name, kit, list(ports))
        self.p = Pitches.of(self.cell)
        self.grid = kit.grid_nm
        self.check_plan()

    # -----------------------------------------------------------------------
    # Plan
    # -----------------------------------------------------------------------

    def check_plan(self) -> None:
        plan, name = self.plan, self.cell.name
        if len(plan) % 2 == 0:
            raise LayoutError(f"{name}: a plan starts and ends with a region")
        for row in (0, 1):
            for slot, nets in enumerate(plan):
                net = nets[row]
                if slot % 2 == 1:
                    if net == "":
                        raise LayoutError(f"{name}: gate slot {slot} has no net")
                    if net is not None and (plan[slot - 1][row] is None
                                            or plan[slot + 1][row] is None):
                        raise LayoutError(f"{name}: gate slot {slot} lacks diffusion beside it")
                elif net is not None:
                    beside = [plan[s][row] for s in (slot - 1, slot + 1) if 0 <= s < len(plan)]
                    if all(b is None for b in beside):
                        raise LayoutError(f"{name}: region slot {slot} has no gate")
                    if net == "" and (len(beside) < 2 or any(b is None for b in beside)):
                        raise LayoutError(f"{name}: uncontacted region {slot} ends a strip")

    def region_net(self, slot: int, row: int) -> str:
        net = self.plan[slot][row]
        if net == "":
            return f"x{slot}{'np'[row]}"
        return net_of(net)

    def x_of(self, slot: int) -> int:
        return (slot + 1) * self.design.slot

    # -----------------------------------------------------------------------
    # Build
    # -----------------------------------------------------------------------

    def build(self) -> Cell:
        d, p, rule, cell = self.design, self.p, self.rule, self.cell
        plan = self.plan
        width = (len(plan) + 1) * d.slot
        half_cut = p.cut // 2
        li_half = p.li_width // 2
        grow = rule("implant.enclosure")
        enclosure = max(rule("licon.5"), rule("licon.5c"))

        # routing nets, their spans and vertical constraints
        pins = channel_pins(plan)
        ports = set(cell.ports) - set(RAILS)
        reach = half_cut + rule("m1.5")
        spans: dict[str, tuple[int, int]] = {}
        copied = {net_of(net) for net in pins if COPY in net}
        for net, net_pins in pins.items():
            slots = {pin.slot for pin in net_pins}
            if net in copied:
                continue
            if len(slots) < 2 and net_of(net) not in ports:
                continue
            low = self.x_of(min(slots)) - reach
            high = self.x_of(max(slots)) + reach
            if high - low < d.pin_length:
                middle = (low + high) // 2
                low, high = middle - d.pin_length // 2, middle + d.pin_length // 2
            spans[net] = (low, high)
        # A region's li from above must clear the li of a contacted region
        # below it, which the bottom track would not; likewise at the top
        below, raised, lowered = set(), set(), set()
        for slot, (n, p_net) in enumerate(plan):
            if n and p_net and n != p_net and n in spans and p_net in spans:
                below.add((n, p_net))
            if slot % 2 == 0 and n and p_net and n != p_net:
                if p_net in spans:
                    raised.add(p_net)
                if n in spans:
                    lowered.add(n)
        track_of = assign_tracks(spans, below, rule("m1.2"), cell.name, raised)
        for net in lowered:
            if track_of[net] == d.tracks - 1:
                raise LayoutError(f"{cell.name}: {net} takes the top track over a contacted "
                                  "region")
        used = max(track_of.values(), default=-1) + 1
        self.tracks_used = used
        if used > d.tracks:
            raise LayoutError(f"{cell.name}: needs {used} channel tracks, the row has {d.tracks}")

        # two contacts of one net on one track must clear the mcon spacing
        for net, net_pins in pins.items():
            if net in track_of:
                slots = sorted({pin.slot for pin in net_pins})
                if any(b - a == 1 for a, b in zip(slots, slots[1:])):
                    raise LayoutError(f"{cell.name}: {net} has contacts in adjacent slots")

        # vertical plan, upwards from the vss rail at the bottom edge
        tap_half = p.tap_height // 2
        # The substrate tap keeps half its spacing from the bottom edge, so that
        # rows flipped to share the vss rail keep their taps apart
        y_ptap = snap_up(max(grow, rule("difftap.3") // 2) + tap_half, self.grid)
        y_n1 = snap_up(y_ptap + tap_half + rule("difftap.3") + d.nmos_w, self.grid)
        y_n0 = y_n1 - d.nmos_w
        clear = snap_up(rule("licon.14") + half_cut, self.grid)
        clear_p = snap_up(max(rule("licon.14"), rule("licon.9 + psdm.5a")) + half_cut, self.grid)
        y_track = [y_n1 + clear + t * d.track_pitch for t in range(d.tracks)]
        y_p0 = max(y_track[-1] + clear_p, y_n1 + rule("difftap.9") + rule("difftap.8"))
        y_p1 = y_p0 + d.pmos_w
        y_ntap = snap_up(y_p1 + rule("difftap.3") + tap_half, self.grid)
        height = snap_up(y_ntap + p.tap_height - tap_half + rule("difftap.10"), self.grid)
        y_mid = snap_up((y_n1 + y_p0) // 2, self.grid)

        # diffusion strips of both rows
        for row, kind, (y0, y1) in ((0, "nmos", (y_n0, y_n1)), (1, "pmos", (y_p0, y_p1))):
            slot = 0
            while slot < len(plan):
                if plan[slot][row] is None:
                    slot += 1
                    continue
                last = slot
                while last + 1 < len(plan) and plan[last + 1][row] is not None:
                    last += 1
                extra = half_cut + enclosure
                cell.rect("diff", self.x_of(slot) - extra, y0, self.x_of(last) + extra, y1)
                slot = last + 1

        # devices, one a gate, with the junctions that the extraction gives
        for row, kind, body, width_nm in ((0, "nmos", "vss", d.nmos_w),
                                          (1, "pmos", "vdd", d.pmos_w)):
            for slot in range(1, len(plan), 2):
                gate = plan[slot][row]
                if gate is None:
                    continue
                junctions = []
                for side in (slot - 1, slot + 1):
                    far = 2 * side - slot
                    outer = far < 0 or far >= len(plan) or plan[far][row] is None
                    length = (d.slot - d.length // 2 + half_cut + enclosure) if outer \
                        else 2 * d.slot - d.length
                    share = 1 if outer else 2
                    junctions.append((length * width_nm // share,
                                      2 * (length + width_nm) // share))
                (area_s, perimeter_s), (area_d, perimeter_d) = junctions
                cell.device(kind, self.region_net(slot + 1, row), net_of(gate),
                            self.region_net(slot - 1, row), body, width_nm, d.length,
                            (area_d, area_s, perimeter_d, perimeter_s))

        # contact columns of the regions, with li to the rail or the track
        for row, (y0, y1) in ((0, (y_n0, y_n1)), (1, (y_p0, y_p1))):
            for slot in range(0, len(plan), 2):
                net = plan[slot][row]
                if not net:
                    continue
                x = self.x_of(slot)
                cuts = cut_column(cell, "licon", x, y0 + rule("licon.5c"), y1 - rule("licon.5c"))
                low, high = cuts[0].y0 - p.li_overlap, cuts[-1].y1 + p.li_overlap
                other = plan[slot][1 - row]
                if net == "vss":
                    low = y_ptap - half_cut
                elif net == "vdd":
                    high = y_ntap + half_cut
                elif net == other and row == 0:
                    high = y_p1 - rule("licon.5c") + p.li_overlap
                elif net != other and net in track_of:
                    if row == 0:
                        high = y_track[track_of[net]] + half_cut + p.li_overlap
                    else:
                        low = y_track[track_of[net]] - half_cut - p.li_overlap
                elif net != other:
                    raise LayoutError(f"{cell.name}: region {slot} net {net} has no track")
                if net == other and row == 1:
                    continue
                cell.rect("li", x - li_half, low, x + li_half, high)

        # gates: poly across the channel or to its own pad
        endcap = rule("poly.8")
        half_l = d.length // 2
        for slot in range(1, len(plan), 2):
            n, p_net = plan[slot]
            x = self.x_of(slot)
            if n and n == p_net:
                cell.rect("poly", x - half_l, y_n0 - endcap, x + half_l, y_p1 + endcap)
                continue
            if n:
                if n not in track_of:
                    raise LayoutError(f"{cell.name}: gate {slot} net {n} has no track")
                cell.rect("poly", x - half_l, y_n0 - endcap, x + half_l, y_track[track_of[n]])
            if p_net:
                if p_net not in track_of:
                    raise LayoutError(f"{cell.name}: gate {slot} net {p_net} has no track")
                cell.rect("poly", x - half_l, y_track[track_of[p_net]], x + half_l, y_p1 + endcap)

        # tracks with the contacts of their pins
        track_rect = {}
        for net, (low, high) in spans.items():
            y = y_track[track_of[net]]
            track_rect[net] = hwire(cell, "met1", low, high, y, p.track_width)
            for pin in pins[net]:
                x = self.x_of(pin.slot)
                if pin.gate:
                    poly_contact(cell, x, y - half_cut, npc=False)
                mcon(cell, x, y)

        # one nitride cut over the whole channel
        npc_y0 = y_n1 + rule("npc.4")
        npc_y1 = y_p0 - rule("npc.4")
        cell.rect("npc", 0, npc_y0, width, npc_y1)

        # rails, taps, implants and well
        inset = rule("difftap.10")
        for kind, y in (("ptap", y_ptap), ("ntap", y_ntap)):
            _, li = tap_strip(cell, kind, inset, width - inset, y, implant=False)
            cut_row(cell, "mcon", y, li.x0, li.x1)
        vss_rail = cell.rect("met1", 0, 0, width, d.rail_w)
        vdd_rail = cell.rect("met1", 0, height - d.rail_w, width, height)
        cell.rect("psdm", 0, 0, width, y_ptap + tap_half + grow)
        cell.rect("nsdm", 0, y_ptap + tap_half + grow, width, y_mid)
        cell.rect("psdm", 0, y_mid, width, y_p1 + grow)
        cell.rect("nsdm", 0, y_p1 + grow, width, height)
        cell.rect("nwell", 0, y_p0 - rule("difftap.8"), width, height)

        # pins
        cell.pin("vss", "met1", vss_rail, "INOUT", "GROUND")
        cell.pin("vdd", "met1", vdd_rail, "INOUT", "POWER")
        for port in sorted(ports):
            carriers = [net for net in sorted(track_rect) if net_of(net) == port]
            if not carriers:
                raise LayoutError(f"{cell.name}: port {port} has no track")
            cell.pin(port, "met1", track_rect[carriers[0]],
                     "OUTPUT" if port in OUTPUTS else "INPUT")

        self.size = (width, height)
        self.track_y = {net: y_track[t] for net, t in track_of.items()}
        cell.check_ports()
        return cell


    def placement(self) -> dict:
        """Row facts for the generator of bfd_logic and for the benches."""
        width, height = self.size
        return {"width_nm": width, "height_nm": height, "tracks": self.design.tracks,
                "tracks_used": self.tracks_used, "track_y_nm": self.track_y}


def build_logic_cell(kit: Kit, name: str, design: LogicDesign | None = None) -> Cell:
    return LogicBuilder(kit, name, design).build()


def build_logic_cells(kit: Kit, design: LogicDesign | None = None) -> list[Cell]:
    return [build_logic_cell(kit, name, design) for name in CELLS]
