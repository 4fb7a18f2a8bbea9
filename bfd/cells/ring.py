# ---------------------------------------------------------------------------
# ring.py -- ring oscillator with its varactor trim bank
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

from bfd.kits import Kit
from bfd.layout.cell import Cell, LayoutError, Rect
from bfd.layout.primitives import (Pitches, cut_column_mcon, cut_row, hwire, mcon, mos_strip,
                                   poly_contact, snap_up, tap_strip, varactor, via1,
                                   vwire)

RAILS = ("vdd", "vss")


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RingDesign:
    """Device sizes of one ring, in nm."""
    stages:         int = 15
    stage_nmos_w:   int = 4000
    stage_pmos_w:   int = 8000
    stage_l:        int = 500
    fingers:        int = 2
    unit_w:         int = 420
    unit_l:         int = 250
    bits:           int = 6
    sites_per_node: int = 0          # 0: the fewest that hold every unit
    driver_nmos_w:  int = 2000
    driver_pmos_w:  int = 4000
    buffer_nmos_w:  tuple[int, int] = (420, 2000)
    buffer_pmos_w:  tuple[int, int] = (840, 4000)

    def __post_init__(self):
        if self.stages % 2 == 0 or self.stages < 3:
            raise LayoutError(f"ring: {self.stages} stages; a ring needs an odd count from 3")
        if self.stage_nmos_w % self.fingers or self.stage_pmos_w % self.fingers:
            raise LayoutError("ring: stage widths must split evenly into fingers")
        units = 2 ** self.bits - 1
        if self.sites_per_node == 0:
            object.__setattr__(self, "sites_per_node", -(-units // (self.stages - 1)))
        if units > (self.stages - 1) * self.sites_per_node:
            raise LayoutError(f"ring: {units} trim units do not fit on "
                              f"{self.stages - 1} nodes of {self.sites_per_node} sites")


# ---------------------------------------------------------------------------
# Slices: one column of NMOS and PMOS fingers that share their gates
# ---------------------------------------------------------------------------

@dataclass
class Slice:
    name:       str
    gates:      list[str]
    nmos:       list[str]
    pmos:       list[str]
    nmos_w:     int
    pmos_w:     int
    nmos_cut:   list[bool] | None = None
    to_channel: list[int] = field(default_factory=list)   # NMOS rail regions also routed up
    drain:      int = 1                                    # region that feeds the bank or bus


def inverter(name: str, net_in: str, net_out: str, fingers: int, nmos_w: int,
             pmos_w: int) -> Slice:
    nmos = ["vss" if k % 2 == 0 else net_out for k in range(fingers + 1)]
    pmos = ["vdd" if k % 2 == 0 else net_out for k in range(fingers + 1)]
    return Slice(name, [net_in] * fingers, nmos, pmos, nmos_w, pmos_w)


def nand2(name: str, net_a: str, net_b: str, net_out: str, nmos_w: int, pmos_w: int) -> Slice:
    # Two series branches side by side, so the ring input sits next to the output
    return Slice(name, [net_b, net_a, net_a, net_b],
                 ["vss", f"{name}_m1", net_out, f"{name}_m2", "vss"],
                 ["vdd", net_out, "vdd", net_out, "vdd"],
                 nmos_w, pmos_w, nmos_cut=[True, False, True, False, True], drain=2)


def dummy_stage(name: str, fingers: int, nmos_w: int, pmos_w: int) -> Slice:
    return Slice(name, ["vss"] * fingers, ["vss"] * (fingers + 1), ["vdd"] * (fingers + 1),
                 nmos_w, pmos_w, to_channel=[1])


def ring_positions(stages: int) -> list[int]:
    """Stage number at each position, folded so every link spans two slices."""
    forward = list(range(1, (stages + 1) // 2 + 1))
    backward = list(range((stages + 1) // 2 + 1, stages + 1))
    order = [0] * stages
    for index, stage in enumerate(forward):
        order[2 * index] = stage
    for index, stage in enumerate(backward):
        order[stages - 2 - 2 * index] = stage
    return order


# ---------------------------------------------------------------------------
# Trim bank assignment
# ---------------------------------------------------------------------------

DUMMY_LINE = "vdd"


def line_net(bit: int) -> str:
    return f"line{bit}"


def bank_assignment(columns: int, rows: int, bits: int) -> list[list[str]]:
    """Line of every site, rows by columns; unused sites hold dummies.

    Whole rows go to the largest bits first. The rest are filled in reading
    order, largest bit first, so that each bit forms few runs and every run
    needs only one riser to its line."""
    grid = [[""] * columns for _ in range(rows)]
    remaining = {bit: 2 ** bit for bit in range(bits)}
    row = 0
    for bit in sorted(remaining, reverse=True):
        while remaining[bit] >= columns and row < rows:
            grid[row] = [line_net(bit)] * columns
            remaining[bit] -= columns
            row += 1
    free = [(r, c) for r in range(row, rows) for c in range(columns)]
    if sum(remaining.values()) > len(free):
        raise LayoutError("trim bank: too few sites")
    order = [line_net(bit) for bit in sorted(remaining, reverse=True)
             for _ in range(remaining[bit])]
    order += [DUMMY_LINE] * (len(free) - len(order))
    for (r, c), line in zip(free, order):
        grid[r][c] = line
    return grid


def segments(row: list[str]) -> list[tuple[str, int, int]]:
    """Runs of equal lines in a row as (line, first column, last column)."""
    runs = []
    start = 0
    for c in range(1, len(row) + 1):
        if c == len(row) or row[c] != row[start]:
            runs.append((row[start], start, c - 1))
            start = c
    return runs


def match_risers(candidates: list[list[tuple[int, int]]]) -> list[tuple[int, int]]:
    """One distinct x for each request, by augmenting paths.

    Each candidate is an (x, y) place for a via; risers run down from y, so
    two requests may never share an x."""
    owner: dict[int, tuple[int, int]] = {}

    def place(request: int, seen: set[int]) -> bool:
        for x, y in candidates[request]:
            if x in seen:
                continue
            seen.add(x)
            if x not in owner or place(owner[x][0], seen):
                owner[x] = (request, y)
                return True
        return False

    for request in range(len(candidates)):
        if not place(request, set()):
            raise LayoutError("trim bank: no free riser position for a segment")
    chosen = [(0, 0)] * len(candidates)
    for x, (request, y) in owner.items():
        chosen[request] = (x, y)
    return chosen


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

class RingBuilder:
    """Draws bfd_ring: a row of stages over a varactor bank and its lines."""

    def __init__(self, kit: Kit, design: RingDesign, name: str = "bfd_ring"):
        self.kit = kit
        self.design = design
        self.rule = kit.rule
        ports = ["enable"] + [f"code[{b}]" for b in range(design.bits)] + ["out", "vdd", "vss"]
        self.cell = Cell(name, kit, ports)
        self.p = Pitches.of(self.cell)
        self.grid = kit.grid_nm

    # -----------------------------------------------------------------------
    # Netlist plan
    # -----------------------------------------------------------------------

    def slices(self) -> list[Slice]:
        d = self.design
        k = d.stages
        f = d.fingers
        nw, pw = d.stage_nmos_w // f, d.stage_pmos_w // f
        stages = {1: nand2("s1", f"n{k}", "enable", "n1", nw, pw)}
        for i in range(2, k + 1):
            stages[i] = inverter(f"s{i}", f"n{i - 1}", f"n{i}", f, nw, pw)
        row = [inverter("buf2", "nbuf", "out", 1, d.buffer_nmos_w[1], d.buffer_pmos_w[1]),
               inverter("buf1", "n1", "nbuf", 1, d.buffer_nmos_w[0], d.buffer_pmos_w[0]),
               dummy_stage("dummy_l", f, nw, pw)]
        row += [stages[s] for s in ring_positions(k)]
        row.append(dummy_stage("dummy_r", f, nw, pw))
        row += [inverter(f"drv{b}", f"code[{b}]", line_net(b), 1, d.driver_nmos_w,
                         d.driver_pmos_w) for b in range(d.bits)]
        return row

    def strap(self, x: int, cut_y0: int, cut_y1: int, rail_y: int | None,
              grow: str | None) -> int:
        """Met1 over a contact column, tied by mcons; returns its far end.

        A strap runs on to rail_y where given. A drain strap is lengthened
        away from the channel ("up" or "down") until it holds a via there,
        clear of the vias on the tracks."""
        rule, p = self.rule, self.p
        cuts = cut_column_mcon(self.cell, x, cut_y0, cut_y1)
        low = cuts[0].y0 - rule("m1.5")
        high = cuts[-1].y1 + rule("m1.5")
        shortest = p.via + 2 * p.via_overlap + 2 * rule("m1.2")
        if grow == "up":
            high = max(high, low + shortest)
        elif grow == "down":
            low = min(low, high - shortest)
        if rail_y is not None:
            low, high = min(low, rail_y), max(high, rail_y)
        vwire(self.cell, "met1", x, low, high, p.track_width)
        return high if grow == "up" else low

    def slice_width(self, s: Slice) -> int:
        n = len(s.gates)
        return 2 * self.p.end_region + n * self.design.stage_l + (n - 1) * self.p.inner_region

    # -----------------------------------------------------------------------
    # Build
    # -----------------------------------------------------------------------

    def build(self) -> Cell:
        d, p, rule = self.design, self.p, self.rule
        cell = self.cell
        slices = self.slices()
        gap = rule("difftap.3")

        # slice positions and column coordinates
        x = 0
        placed = []
        for s in slices:
            n = len(s.gates)
            regions = []
            gates = []
            cursor = x
            for index in range(n):
                step = p.end_region if index == 0 else p.inner_region
                if index == 0:
                    regions.append(x + p.end_region - rule("licon.11") - p.cut // 2)
                else:
                    regions.append(cursor + step // 2)
                cursor += step
                gates.append(cursor + d.stage_l // 2)
                cursor += d.stage_l
            regions.append(cursor + rule("licon.11") + p.cut // 2)
            placed.append((s, x, regions, gates))
            x += self.slice_width(s) + gap
        row_x0, row_x1 = 0, x - gap

        # Channel connections. Gates land on li and an mcon, the source and drain
        # columns of signal nets on a met2 spine and a via, so that drain current
        # runs in metal rather than along the li of the contact column
        points: dict[str, list[int]] = {}
        li_points: dict[str, set[int]] = {}
        spines: dict[int, str] = {}
        gate_pads: list[tuple[int, str]] = []
        for s, _, regions, gates in placed:
            cuts = s.nmos_cut or [True] * len(s.nmos)
            for index, (n_net, p_net) in enumerate(zip(s.nmos, s.pmos)):
                rx = regions[index]
                signal = [net for net, cut in ((n_net, cuts[index]), (p_net, True))
                          if cut and net not in RAILS]
                if len(set(signal)) > 1:
                    raise LayoutError(f"{s.name}: region {index} joins two nets")
                if signal:
                    spines[rx] = signal[0]
                    points.setdefault(signal[0], []).append(rx)
                if index in s.to_channel:
                    li_points.setdefault(n_net, set()).add(rx)
                    points.setdefault(n_net, []).append(rx)
            for gx, net in zip(gates, s.gates):
                gate_pads.append((gx, net))
                li_points.setdefault(net, set()).add(gx)
                points.setdefault(net, []).append(gx)

        # spines that run on: stage outputs to the bank, driver outputs to the bus
        drain_x = {s.name: regions[s.drain] for s, _, regions, _ in placed}
        node_risers = {f"n{i}": drain_x[f"s{i}"] for i in range(2, d.stages + 1)}
        line_risers = {line_net(b): drain_x[f"drv{b}"] for b in range(d.bits)}
        for net, rx in list(node_risers.items()) + list(line_risers.items()):
            if spines.get(rx) != net:
                raise LayoutError(f"riser of {net} is not on its drain")

        # tracks by interval colouring
        reach = p.via // 2 + p.via_overlap
        span = {}
        for net, xs in points.items():
            low, high = min(xs) - reach, max(xs) + reach
            shortest = snap_up(-(-rule("m1.6") // p.track_width), self.grid)
            if high - low < max(shortest, 400):
                middle = (low + high) // 2
                half = max(shortest, 400) // 2
                low, high = middle - half, middle + half
            span[net] = (low, high)
        track_of: dict[str, int] = {}
        track_end: list[int] = []
        for net in sorted(span, key=lambda n: (span[n][0], n)):
            low, high = span[net]
            for t, end in enumerate(track_end):
                if end + rule("m1.2") <= low:
                    track_of[net] = t
                    track_end[t] = high
                    break
            else:
                track_of[net] = len(track_end)
                track_end.append(high)
        tracks = len(track_end)

        # vertical plan of the ring row, upwards from the top of the NMOS row
        y_n1 = 0
        h_n = max(s.nmos_w for s in slices)
        h_p = max(s.pmos_w for s in slices)
        y_n0 = y_n1 - h_n
        y_pt = y_n0 - rule("poly.6") - p.tap_height // 2 - p.tap_height % 2
        y_pad = y_n1 + snap_up(rule("licon.14") + 10, self.grid)
        y_t0 = y_pad + p.cut // 2
        track_y = [y_t0 + t * p.track_pitch for t in range(tracks)]
        y_top = track_y[-1] + p.cut // 2
        y_p0 = snap_up(max(y_n1 + rule("difftap.9") + rule("difftap.8"), y_top + 250), self.grid)
        y_p1 = y_p0 + h_p
        y_nt = y_p1 + rule("poly.6") + p.tap_height // 2
        rail_w = 480

        # vertical plan of the bank and buses, downwards from the substrate tap
        y_bpad = y_pt - 700
        y_row0 = y_bpad - 1100
        row_pitch = 900
        y_rows = [y_row0 - r * row_pitch for r in range(d.sites_per_node)]
        bus_nets = [line_net(b) for b in range(d.bits)] + [DUMMY_LINE]
        y_bus = {net: y_rows[-1] - 300 - i * p.track_pitch for i, net in enumerate(bus_nets)}
        y_bt = min(y_bus.values()) - 520

        # outer columns for the supply risers
        x_vdd = row_x0 - 600
        x_vss = row_x1 + 600
        x_left, x_right = x_vdd - 400, x_vss + 400

        # ---------------- stage transistors ----------------
        li_half = p.li_width // 2
        via_half = p.via // 2 + p.via_overlap
        spine_ys: dict[int, list[int]] = {rx: [] for rx in spines}
        for s, x0, regions, gates in placed:
            n_strip = mos_strip(cell, "nmos", x0, y_n1 - s.nmos_w, s.nmos_w, d.stage_l,
                                s.nmos, s.gates, "vss", contacted=s.nmos_cut, implant=False,
                                endcap_high=y_p0 - y_n1 + rule("poly.8"))
            p_strip = mos_strip(cell, "pmos", x0, y_p0, s.pmos_w, d.stage_l,
                                s.pmos, s.gates, "vdd", implant=False, endcap_low=0)
            for index, net in enumerate(s.nmos):
                if not n_strip.contacted[index]:
                    continue
                rx = regions[index]
                if net == "vss":
                    cell.rect("li", rx - li_half, y_pt, rx + li_half, n_strip.cut_y1)
                    self.strap(rx, n_strip.cut_y0, n_strip.cut_y1, y_pt, None)
                else:
                    bottom = self.strap(rx, n_strip.cut_y0, n_strip.cut_y1, None, "down")
                    via1(cell, rx, bottom + via_half)
                    spine_ys[rx].append(bottom + via_half)
                if index in s.to_channel:
                    cell.rect("li", rx - li_half, n_strip.cut_y0, rx + li_half,
                              track_y[track_of[net]] + p.cut // 2)
            for index, net in enumerate(s.pmos):
                rx = regions[index]
                if net == "vdd":
                    cell.rect("li", rx - li_half, p_strip.cut_y0, rx + li_half, y_nt)
                    self.strap(rx, p_strip.cut_y0, p_strip.cut_y1, y_nt, None)
                else:
                    top = self.strap(rx, p_strip.cut_y0, p_strip.cut_y1, None, "up")
                    via1(cell, rx, top - via_half)
                    spine_ys[rx].append(top - via_half)

        # implants of the rows, abutting the tap implants
        grow = rule("implant.enclosure")
        lowest_n = min(y_n1 - s.nmos_w for s in slices)
        cell.rect("nsdm", row_x0 - grow, lowest_n - grow, row_x1 + grow, y_n1 + grow)
        cell.rect("psdm", row_x0 - grow, y_p0 - grow, row_x1 + grow, y_p0 + h_p + grow)

        # gate pads and their li up to their own track
        for gx, net in gate_pads:
            poly_contact(cell, gx, y_pad, npc=False)
            cell.rect("li", gx - li_half, y_pad - p.li_overlap, gx + li_half,
                      track_y[track_of[net]] + p.cut // 2)
        npc_grow = rule("licon.15")
        cell.rect("npc", row_x0, y_pad - npc_grow, row_x1, y_pad + p.cut + npc_grow)

        # tracks with their mcons and vias, and the spines through them
        track_rect: dict[str, Rect] = {}
        for net, (low, high) in span.items():
            y = track_y[track_of[net]]
            track_rect[net] = hwire(cell, "met1", low, high, y, p.track_width)
            for px in sorted(li_points.get(net, ())):
                mcon(cell, px, y)
        for rx, net in spines.items():
            via1(cell, rx, track_y[track_of[net]])
            spine_ys[rx].append(track_y[track_of[net]])

        # rails and taps of the row
        # Taps carry no current, so their cuts are spaced out to keep the
        # extracted supply network small
        tap_space = 1000
        for kind, y in (("ptap", y_pt), ("ntap", y_nt)):
            _, li = tap_strip(cell, kind, x_left, x_right, y, implant=False, space=tap_space)
            cut_row(cell, "mcon", y, li.x0, li.x1, tap_space)
        vss_rail = hwire(cell, "met1", x_left, x_right, y_pt, rail_w)
        vdd_rail = hwire(cell, "met1", x_left, x_right, y_nt, rail_w)
        tap_half = p.tap_height // 2
        cell.rect("psdm", x_left - grow, y_pt - tap_half - grow, x_right + grow, lowest_n - grow)
        cell.rect("nsdm", x_left - grow, y_p0 + h_p + grow, x_right + grow, y_nt + tap_half + grow)
        cell.rect("nwell", x_left - rule("difftap.10"), y_p0 - rule("difftap.8"),
                  x_right + rule("difftap.10"), y_nt + tap_half + rule("difftap.10"))

        # ---------------- trim bank ----------------
        columns = [(drain_x[f"s{i}"], f"n{i}") for i in range(2, d.stages + 1)]
        columns.sort()
        dummies = [(drain_x["dummy_l"], "vss"), (drain_x["dummy_r"], "vss")]
        assignment = bank_assignment(len(columns), d.sites_per_node, d.bits)
        all_columns = [dummies[0]] + columns + [dummies[1]]
        grid = [[DUMMY_LINE] + row + [DUMMY_LINE] for row in assignment]

        half_l = d.unit_l // 2
        for cx, net in all_columns:
            poly_contact(cell, cx, y_bpad, npc=False)
            cell.rect("li", cx - li_half, y_bpad - p.li_overlap, cx + li_half, y_bpad + 320)
            mcon(cell, cx, y_bpad + p.cut // 2)
            pad_y = y_bpad + p.cut // 2
            if net == "vss":
                cell.rect("met1", cx - 130, pad_y - 170, cx + 130, y_pt)
            else:
                cell.rect("met1", cx - 130, pad_y - 170, cx + 130, pad_y + 170)
                via1(cell, cx, pad_y)
                spine_ys[cx].append(pad_y)
            cell.rect("poly", cx - half_l, y_rows[-1] - rule("poly.8"), cx + half_l, y_bpad)

        # Runs that reach a dummy column join its spine, a met1 column over its
        # outer contacts, so that the whole column takes a single riser
        bar_y = 650
        sd_offset = half_l + rule("licon.11") + p.cut // 2
        last_column = len(all_columns) - 1
        spines = {0: all_columns[0][0] - sd_offset, last_column: all_columns[-1][0] + sd_offset}
        groups: dict[object, list[tuple[int, int]]] = {}
        previous_key: object = None
        group_line: dict[object, str] = {}
        for r, y_r in enumerate(y_rows):
            for c, (cx, net) in enumerate(all_columns):
                strip = varactor(cell, cx, y_r, d.unit_w, d.unit_l, grid[r][c], net, "vss")
                for rx in strip.region_x:
                    cell.rect("li", rx - li_half, strip.cut_y0 - p.li_overlap, rx + li_half,
                              y_r + bar_y + p.cut // 2)
                    mcon(cell, rx, y_r + bar_y)
            for line, first, last in segments(grid[r]):
                x_first = all_columns[first][0] - sd_offset
                x_last = all_columns[last][0] + sd_offset
                hwire(cell, "met1", x_first - reach, x_last + reach, y_r + bar_y, p.track_width)
                key = ("spine", first) if first == 0 else ("spine", last) \
                    if last == last_column else (r, first)

                # whole rows of one line in a row of rows share a strap and a riser
                whole = first == 1 and last == last_column - 1
                if whole and r and grid[r - 1][first:last + 1] == grid[r][first:last + 1]:
                    key = previous_key
                    vwire(cell, "met1", x_first, y_rows[r - 1] + bar_y, y_r + bar_y,
                          p.track_width)
                if whole:
                    previous_key = key
                groups.setdefault(key, []).extend(
                    (all_columns[c][0] + side * sd_offset, y_r + bar_y)
                    for c in range(first, last + 1) for side in (-1, 1))
                if group_line.setdefault(key, line) != line:
                    raise LayoutError("trim bank: a dummy column joins two lines")
        for column, sx in spines.items():
            vwire(cell, "met1", sx, y_rows[0] + bar_y + reach, y_rows[-1] + bar_y - reach,
                  p.track_width)
        keys = sorted(groups, key=str)
        chosen = match_risers([groups[key] for key in keys])

        bus_points: dict[str, list[int]] = {net: [] for net in bus_nets}
        for (rx, ry), key in zip(chosen, keys):
            line = group_line[key]
            via1(cell, rx, ry)
            via1(cell, rx, y_bus[line])
            vwire(cell, "met2", rx, ry, y_bus[line], p.track_width)
            bus_points[line].append(rx)
        for net, rx in line_risers.items():
            via1(cell, rx, y_bus[net])
            spine_ys[rx].append(y_bus[net])
            bus_points[net].append(rx)
        for rx, ys in spine_ys.items():
            vwire(cell, "met2", rx, min(ys), max(ys), p.track_width)
        via1(cell, x_vdd, y_nt)
        via1(cell, x_vdd, y_bus[DUMMY_LINE])
        vwire(cell, "met2", x_vdd, y_nt, y_bus[DUMMY_LINE], p.track_width)
        bus_points[DUMMY_LINE].append(x_vdd)
        for net, xs in bus_points.items():
            if xs:
                hwire(cell, "met1", min(xs) - reach, max(xs) + reach, y_bus[net], p.track_width)

        # bank implant and poly-contact implant
        island_x0 = all_columns[0][0] - half_l - p.end_region
        island_x1 = all_columns[-1][0] + half_l + p.end_region
        cell.rect("nsdm", island_x0 - grow, y_rows[-1] - grow, island_x1 + grow,
                  y_rows[0] + d.unit_w + grow)
        cell.rect("npc", island_x0, y_bpad - npc_grow, island_x1, y_bpad + p.cut + npc_grow)

        # bottom substrate tap, tied to the row's vss rail
        _, li = tap_strip(cell, "ptap", x_left, x_right, y_bt, space=tap_space)
        cut_row(cell, "mcon", y_bt, li.x0, li.x1, tap_space)
        hwire(cell, "met1", x_left, x_right, y_bt, rail_w)
        via1(cell, x_vss, y_bt)
        via1(cell, x_vss, y_pt)
        vwire(cell, "met2", x_vss, y_bt, y_pt, p.track_width)

        # ---------------- pins ----------------
        cell.pin("vdd", "met1", vdd_rail, "INOUT", "POWER")
        cell.pin("vss", "met1", vss_rail, "INOUT", "GROUND")
        cell.pin("enable", "met1", track_rect["enable"])
        for b in range(d.bits):
            cell.pin(f"code[{b}]", "met1", track_rect[f"code[{b}]"])
        cell.pin("out", "met1", track_rect["out"], "OUTPUT")

        # placement facts for benches, faults and studies, before the origin moves
        x_shift, y_shift = cell.bbox()[:2]
        self.drain_x = {name: x - x_shift for name, x in drain_x.items()}
        self.source_x = sorted(regions[index] - x_shift for s, _, regions, _ in placed
                               for index, net in enumerate(s.nmos)
                               if net == "vss" and (s.nmos_cut or [True] * len(s.nmos))[index]
                               and s.pmos[index] == "vdd")
        self.gate_x = {s.name: [x - x_shift for x in gates] for s, _, _, gates in placed}
        self.levels = {"nmos_bottom": y_n0 - y_shift, "nmos_top": y_n1 - y_shift,
                       "pmos_bottom": y_p0 - y_shift, "pmos_top": y_p1 - y_shift}
        self.supply = {"x_vdd": x_vdd - x_shift, "x_vss": x_vss - x_shift,
                       "x_left": x_left - x_shift, "x_right": x_right - x_shift,
                       "y_vdd": y_nt - y_shift, "y_vss": y_pt - y_shift,
                       "y_vss_bottom": y_bt - y_shift, "rail_width": rail_w}
        cell.move_origin()
        cell.check_ports()
        return cell


def build_ring(kit: Kit, design: RingDesign | None = None, name: str = "bfd_ring") -> Cell:
    return RingBuilder(kit, design or RingDesign(), name).build()
