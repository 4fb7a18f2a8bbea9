# ---------------------------------------------------------------------------
# test_cellbench.py -- logic cells bench: deck, schedule and figures
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from bfd import cellbench
from bfd.cellbench import (cell_figures, counter_expected, deck_text, read_waves, saved_vectors,
                           scan_flops, scan_result, scan_time)
from bfd.measure import MeasureError

VDD       = 1.8
CORNER    = "tt"
RAMP      = 0.010                   # ns, every synthetic edge
DRIVER    = 0.030                   # ns, ideal source to driven net
BACKDROP  = 0.1                     # ns, samples between the breakpoints
DELAY_TOL = 1e-3                    # ps; a sample at every ramp corner leaves only rounding
PATH_TOL  = 1e-6                    # ns

TRUTH = {
    "inv":      lambda a, b: 1 - a,
    "nand2":    lambda a, b: 1 - (a & b),
    "nor2":     lambda a, b: 1 - (a | b),
    "xor2":     lambda a, b: a ^ b,
    "inv_step": lambda a, b: 1 - a,
}


# ---------------------------------------------------------------------------
# Ideal circuit
# ---------------------------------------------------------------------------

@dataclass
class Plant:
    """Planted behaviour of the ideal circuit; delays in ps."""
    gate_ps:          dict = field(default_factory=lambda: {
        "inv": (38, 27), "nand2": (45, 61), "nor2": (72, 40), "xor2": (83, 91),
        "inv_step": (24, 19)})
    arc_ps:           dict = field(default_factory=dict)       # (gate, vector): delay
    gate_wrong:       set  = field(default_factory=set)        # (gate, vector)
    clk_q_ps:         tuple = (212, 187)                       # rise, fall
    edge_ps:          dict = field(default_factory=dict)       # clock edge: clock-to-q
    flop_wrong:       set  = field(default_factory=set)        # clock edges
    clear_q_ps:       float = 143
    gclk_ps:          float = 96
    gclk_edge_ps:     dict = field(default_factory=dict)       # clock edge: delay
    gclk_extra:       set  = field(default_factory=set)        # clock edges
    setup_ps:         dict = field(default_factory=lambda: {True: 133, False: 71})   # by rising
    hold_ps:          dict = field(default_factory=lambda: {True: -47, False: 12})
    scan_clk_q_ps:    dict = field(default_factory=lambda: {True: 200, False: 300})
    push:             dict = field(default_factory=dict)       # (kind, rising): factor
    counter_clock_ps: float = 120
    counter_clk_q_ps: float = 180
    counter_clear_ps: float = 150
    settle_ps:        tuple = tuple(400 + 60 * i for i in range(cellbench.COUNTER_BITS))
    counter_load:     dict = field(default_factory=dict)       # (counter, edge): value
    counter_flat:     set  = field(default_factory=set)
    rails:            dict = field(default_factory=dict)       # net: (low, high) in V


class Net:
    """Logic level of one net and its mid-supply crossings, in ns."""

    def __init__(self, level: int):
        self.first = level
        self.edges: list[tuple[float, int]] = []

    @property
    def last(self) -> int:
        return self.edges[-1][1] if self.edges else self.first

    def set(self, when: float, level: int) -> None:
        if level == self.last:
            return
        assert not self.edges or when > self.edges[-1][0] + RAMP, "edges overlap"
        self.edges.append((when, level))

    def at(self, when: float) -> int:
        level = self.first
        for time, value in self.edges:
            if time > when:
                break
            level = value
        return level

    def steady(self, level: int, start: float, stop: float) -> bool:
        return self.at(start) == level and not any(start < t <= stop for t, _ in self.edges)


def driven(steps: list[tuple[float, int]], delay: float = DRIVER) -> Net:
    net = Net(steps[0][1])
    for when, level in steps[1:]:
        net.set(when + delay, level)
    return net


def first_passing(offsets: list[int], planted: float) -> int | None:
    return min((offset for offset in offsets if offset > planted), default=None)


@dataclass
class Model:
    nets:        dict = field(default_factory=dict)
    figures:     dict = field(default_factory=dict)
    gate_arcs:   dict = field(default_factory=dict)      # gate: vectors whose output changes
    rise_edges:  list = field(default_factory=list)      # clock edges that raise q
    quiet_edges: list = field(default_factory=list)      # clock edges that keep q
    gclk_edges:  list = field(default_factory=list)
    moving:      dict = field(default_factory=dict)      # counter: (bit, settle ns, up)


def gate_delay(plant: Plant, gate: str, vector: int, level: int) -> float:
    rise, fall = plant.gate_ps[gate]
    return plant.arc_ps.get((gate, vector), rise if level else fall)


def build_gates(plant: Plant, model: Model) -> None:
    vectors = cellbench.GATE_VECTORS
    times = [0.0] + [cellbench.GATE_START + (k - 1) * cellbench.GATE_HOLD
                     for k in range(1, len(vectors))]
    for bit, name in enumerate(("ga", "gb")):
        model.nets[name] = driven([(t, vector[bit]) for t, vector in zip(times, vectors)])
    model.nets["ga_step"] = model.nets["ga"]

    for gate, truth in TRUTH.items():
        levels = [truth(a, b) ^ ((gate, k) in plant.gate_wrong)
                  for k, (a, b) in enumerate(vectors)]
        net = Net(levels[0])
        for k in range(1, len(vectors)):
            delay = gate_delay(plant, gate, k, levels[k])
            net.set(times[k] + DRIVER + 1e-3 * delay, levels[k])
        model.nets[f"g_{gate}"] = net
        arcs = [k for k in range(1, len(vectors)) if truth(*vectors[k]) != truth(*vectors[k - 1])]
        model.gate_arcs[gate] = arcs
        model.figures[f"{gate}_ps"] = max(gate_delay(plant, gate, k, truth(*vectors[k]))
                                          for k in arcs)


def build_flop(plant: Plant, model: Model) -> None:
    edges, high = cellbench.CLOCK_EDGES, cellbench.CLOCK_HIGH
    ck = driven(cellbench._clock(edges, high))
    fd = driven([(0.0 if k == 0 else edge - high, value)
                 for k, (edge, value) in enumerate(zip(cellbench.FLOP_EDGES, cellbench.FLOP_D))])
    fclr = driven(cellbench.clear_steps(cellbench.CLEAR_LOW))

    # flop with clear
    q, rise, fall = Net(0), [], []
    events = [(edge + DRIVER, k) for k, edge in enumerate(cellbench.FLOP_EDGES)]
    events += [(start + DRIVER, None) for start, _ in cellbench.CLEAR_LOW]
    for when, k in sorted(events, key=lambda event: event[0]):
        if k is None:
            q.set(when + 1e-3 * plant.clear_q_ps, 0)
            continue
        if not fclr.at(when):
            continue
        level = fd.at(when) ^ (k in plant.flop_wrong)
        if level == q.last:
            model.quiet_edges.append(k)
            continue
        delay = plant.edge_ps.get(k, plant.clk_q_ps[0 if level else 1])
        (rise if level else fall).append(delay)
        if level:
            model.rise_edges.append(k)
        q.set(when + 1e-3 * delay, level)

    # clock gate, its latch open while the clock is low
    enable = driven(cellbench.GATE_ENABLE)
    gclk, pulses = Net(0), []
    for k, edge in enumerate(edges):
        latched = enable.at(edge + DRIVER)
        if latched or k in plant.gclk_extra:
            delay = plant.gclk_edge_ps.get(k, plant.gclk_ps)
            gclk.set(edge + DRIVER + 1e-3 * delay, 1)
            gclk.set(edge + high + DRIVER + 1e-3 * delay, 0)
            if latched:
                pulses.append(delay)
                model.gclk_edges.append(k)

    model.nets.update(ck=ck, fd=fd, fclr=fclr, fq=q, cgen=enable, cg_gclk=gclk)
    model.figures.update(clk_q_rise_ps=max(rise), clk_q_fall_ps=max(fall),
                         clear_q_ps=plant.clear_q_ps, clk_gclk_ps=max(pulses))


def scan_offsets(kind: str) -> list[int]:
    return cellbench.SETUP_PS if kind == "setup" else cellbench.HOLD_PS


def scan_planted(plant: Plant, kind: str, rising: bool) -> float:
    return (plant.setup_ps if kind == "setup" else plant.hold_ps)[rising]


def build_scans(plant: Plant, model: Model) -> None:
    edges = cellbench.scan_edges()
    for flop, tests in scan_flops().items():
        d = driven(cellbench.scan_steps(tests))
        by_edge = {test.edge: test for test in tests}
        q = Net(0)
        for edge in edges:
            when = edge + DRIVER
            taken = [level for level in (0, 1)
                     if d.steady(level, when - 1e-3 * plant.setup_ps[bool(level)],
                                 when + 1e-3 * plant.hold_ps[bool(level)])]
            level = taken[0] if len(taken) == 1 else q.last
            if level == q.last:
                continue
            delay = plant.scan_clk_q_ps[bool(level)]
            test = by_edge.get(edge)
            if test and test.offset == first_passing(
                    scan_offsets(test.kind), scan_planted(plant, test.kind, test.rising)):
                delay *= plant.push.get((test.kind, test.rising), 1.0)
            q.set(when + 1e-3 * delay, level)
        model.nets[f"ck_{flop}"] = driven(cellbench._clock(edges, cellbench.SCAN_HIGH))
        model.nets[f"q_{flop}"] = q

    for kind in ("setup", "hold"):
        for rising in (True, False):
            offsets = scan_offsets(kind)
            passing = [offset for offset in offsets
                       if offset > scan_planted(plant, kind, rising)]
            if plant.push.get((kind, rising), 1.0) > cellbench.PUSH_OUT:
                passing = passing[1:]
            if passing:
                model.figures[f"{kind}_{'rise' if rising else 'fall'}_ps"] = float(passing[0])


def build_counters(plant: Plant, model: Model) -> None:
    top = 2 ** cellbench.COUNTER_BITS - 1
    edges = cellbench.COUNTER_EDGES
    clear = cellbench.COUNTER_CLEAR
    clear_start, clear_stop = clear[0] + DRIVER, clear[1] + DRIVER
    clock = 1e-3 * plant.counter_clock_ps
    measured = {k for k in range(len(edges) - 1)
                if not (edges[k] < clear[1] and clear[0] < edges[k + 1])}

    def following(value: int) -> int:
        return min(value + 1, top)

    for counter, preset in cellbench.COUNTER_PRESET.items():

        # count at each clock edge and the clear
        changes, value = [], preset
        events = [(edge + clock, k) for k, edge in enumerate(edges)] + [(clear_start, None)]
        for when, k in sorted(events, key=lambda event: event[0]):
            if k is None:
                new, settled = 0, when + 1e-3 * plant.counter_clear_ps
            elif clear_start <= when <= clear_stop:
                continue
            else:
                new = plant.counter_load.get((counter, k), following(value))
                settled = when + 1e-3 * plant.counter_clk_q_ps
            if new != value:
                changes.append((when, settled, value, new, k))
                value = new

        # flops and their D
        model.nets[f"{counter}_clk"] = driven(cellbench._clock(edges, cellbench.COUNTER_HIGH), clock)
        moving = []
        for i in range(cellbench.COUNTER_BITS):
            q, d = Net(preset >> i & 1), Net(following(preset) >> i & 1)
            for cause, settled, old, new, k in changes:
                q.set(settled, new >> i & 1)
                if counter in plant.counter_flat:
                    continue
                settle, level = 1e-3 * plant.settle_ps[i], following(new) >> i & 1
                d.set(cause + settle, level)
                if k in measured and level != following(old) >> i & 1:
                    moving.append((i, settle, bool(level)))
            model.nets[f"{counter}_q{i}"] = q
            model.nets[f"x{counter}.d{i}"] = d
        model.moving[counter] = moving

    # carry and path
    settles = [entry for entries in model.moving.values() for entry in entries]
    if settles:
        setup = {True: model.figures["setup_rise_ps"], False: model.figures["setup_fall_ps"]}
        model.figures["carry_ns"] = max(settle for _, settle, _ in settles)
        model.figures["path_ns"] = max(settle + 1e-3 * setup[up] for _, settle, up in settles)


def build(plant: Plant) -> Model:
    model = Model()
    build_gates(plant, model)
    build_flop(plant, model)
    build_scans(plant, model)
    build_counters(plant, model)
    return model


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

FIGURES = {"errors", "path_ratio", "path_ns", "carry_ns", "period_b_ns", "inv_ps", "inv_step_ps",
           "nand2_ps", "nor2_ps", "xor2_ps", "clk_q_rise_ps", "clk_q_fall_ps", "clear_q_ps", "clk_gclk_ps",
           "setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps"}


def write_record(path: Path, model: Model, plant: Plant, stop: float | None = None) -> Path:
    """wrdata text of the model, sampled at every ramp corner of every net
    and on a backdrop grid, so linear interpolation between samples is exact."""
    end = cellbench.STOP + 0.5 if stop is None else stop
    shapes, breaks = [], [np.arange(0.0, end, BACKDROP), [end]]
    for vector in saved_vectors():
        name = vector[2:-1]
        net = model.nets[name]
        low, high = plant.rails.get(name, (0.0, VDD))
        times, values, level = [0.0], [high if net.first else low], net.first
        for when, new in net.edges:
            times += [when - RAMP / 2, when + RAMP / 2]
            values += [high if level else low, high if new else low]
            level = new
        times.append(max(end, times[-1]) + 1.0)
        values.append(values[-1])
        shapes.append((np.array(times), np.array(values)))
        breaks.append(times)

    grid = np.unique(np.round(np.concatenate(breaks), 9))
    grid = grid[grid <= end]
    table = np.column_stack([grid * 1e-9] + [np.interp(grid, *shape) for shape in shapes])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(["time"] + saved_vectors()),
               comments="")
    return path


def figures_of(folder: Path, plant: Plant, corner: str = CORNER) -> tuple[dict, Model]:
    model = build(plant)
    path = write_record(folder / cellbench.DATA, model, plant)
    return dict(cell_figures(path, VDD, corner)), model


def assert_planted(figures: dict, model: Model) -> None:
    for name, value in model.figures.items():
        tolerance = PATH_TOL if name.endswith("_ns") else DELAY_TOL
        assert figures[name] == pytest.approx(value, abs=tolerance), name


@pytest.fixture(scope="module")
def ideal(tmp_path_factory) -> tuple[Path, Model]:
    plant = Plant()
    model = build(plant)
    return write_record(tmp_path_factory.mktemp("ideal") / cellbench.DATA, model, plant), model


@pytest.fixture(scope="module")
def ideal_waves(ideal) -> cellbench.Waves:
    return read_waves(ideal[0], VDD)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck() -> list[str]:
    return deck_text("test_cellbench").splitlines()


def instance_lines(deck: list[str]) -> list[str]:
    return [line for line in deck if line.startswith(("X", "x"))]


def test_deck_opens_with_a_title_line(deck):
    assert deck[0].startswith("* ")


def test_no_instance_sets_a_multiplier(deck):
    lines = instance_lines(deck)
    assert lines
    for line in lines:
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_every_scan_flop_is_a_bfd_dff_on_its_own_nets(deck):
    flops = scan_flops()
    lines = [line for line in instance_lines(deck) if line.startswith("Xs_")]
    assert len(lines) == len(flops)
    for line in lines:
        name, d, clock, clear, q, vdd, vss, cell = line.split()
        flop = name[len("Xs_"):]
        assert flop in flops
        assert cell == "bfd_dff"
        assert (d, clock, clear, q) == (f"d_{flop}", f"ck_{flop}", "vdd", f"q_{flop}")
        assert (vdd, vss) == ("vdd", "0")


def test_every_initial_condition_presets_a_counter_flop(deck):
    # q is the inverse of the flop's node s, so a 1 of the preset sets s low
    found = {}
    for line in deck:
        if not line.lower().startswith(".ic"):
            continue
        match = re.fullmatch(r"\.ic v\(x(\w+)\.xb(\d+)\.s\)=(0|\{vdd\})", line)
        assert match, line
        counter, bit, level = match[1], int(match[2]), match[3]
        assert counter in cellbench.COUNTER_PRESET and bit < cellbench.COUNTER_BITS, line
        assert (counter, bit) not in found, line
        found[counter, bit] = level
    for counter, preset in cellbench.COUNTER_PRESET.items():
        for bit in range(cellbench.COUNTER_BITS):
            assert found[counter, bit] == ("0" if preset >> bit & 1 else "{vdd}")
    for bit in range(cellbench.COUNTER_BITS):
        assert any(line.startswith(f"Xb{bit} ") and line.split()[-1] == "bfd_dff"
                   for line in deck)


def pwl_times(line: str) -> list[float]:
    tokens = re.search(r"pwl\((.*)\)", line)[1].split()
    assert len(tokens) % 2 == 0, line
    return [float(token.removesuffix("n")) for token in tokens[0::2]]


def test_every_source_steps_in_time_order(deck):
    sources = [line for line in deck
               if line.startswith(("V", "v")) and line.split()[0] != "Vdd"]
    assert len(sources) > len(scan_flops())
    for line in sources:
        times = pwl_times(line)
        assert times[0] == 0.0
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line


def test_pwl_refuses_steps_out_of_time_order():
    with pytest.raises(ValueError, match="time order"):
        cellbench._pwl([(0.0, 0), (3.0, 1), (2.0, 0)], "Vx", "x_src", invert=False)


def test_pwl_of_steps_closer_than_a_source_edge_stays_in_time_order():
    steps = [(0.0, 0), (3.0, 1), (3.0 + 0.4 * cellbench.EDGE, 0)]
    try:
        line = cellbench._pwl(steps, "Vx", "x_src", invert=False)
    except ValueError:
        return
    times = pwl_times(line)
    assert all(later > earlier for earlier, later in zip(times, times[1:])), line


def test_deck_saves_and_writes_the_saved_vectors(deck):
    saves = [line.split() for line in deck if line.startswith("save ")]
    writes = [line.split() for line in deck if line.startswith("wrdata ")]
    assert len(saves) == 1 and len(writes) == 1
    assert saves[0][1:] == saved_vectors()
    assert writes[0][1] == cellbench.DATA
    assert writes[0][2:] == saved_vectors()


def test_every_saved_vector_is_a_net_of_the_deck(deck):
    top_nets, counter_nets = set(), set()
    inside = False
    for line in deck:
        if line.startswith(".subckt count10"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif line.startswith(("X", "x")):
            (counter_nets if inside else top_nets).update(line.split()[1:-1])
        elif line.startswith(("V", "v")):
            top_nets.update(line.split()[1:3])
    for vector in saved_vectors():
        net = vector[2:-1]
        if "." in net:
            instance, node = net.split(".")
            assert instance[1:] in cellbench.COUNTER_PRESET and node in counter_nets, vector
        else:
            assert net in top_nets, vector


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def test_counter_expected_saturates_at_full_count():
    top = 2 ** cellbench.COUNTER_BITS - 1
    counted = len(cellbench.COUNTER_EDGES) - 1
    assert counter_expected(top - 1)[:counted] == [top] * counted
    assert counter_expected(top - 2)[:2] == [top - 1, top]
    assert counter_expected(top)[:counted] == [top] * counted


def test_counter_expected_counts_1_after_the_clear():
    top = 2 ** cellbench.COUNTER_BITS - 1
    for preset in (0, 510, top - 1, top):
        counts = counter_expected(preset)
        assert len(counts) == len(cellbench.COUNTER_EDGES)
        assert counts[-1] == 1


def test_counter_expected_matches_the_ideal_counter():
    model = build(Plant())
    for counter, preset in cellbench.COUNTER_PRESET.items():
        counts = [sum(model.nets[f"{counter}_q{i}"].at(edge + cellbench.COUNTER_SAMPLE) << i
                      for i in range(cellbench.COUNTER_BITS))
                  for edge in cellbench.COUNTER_EDGES]
        assert counts == counter_expected(preset)


# ---------------------------------------------------------------------------
# Figures of the ideal circuit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(cellbench.RING_B_PERIOD_NS))
def test_ideal_circuit_gives_the_planted_figures(ideal, corner):
    path, model = ideal
    results = cell_figures(path, VDD, corner)
    names = [name for name, _ in results]
    figures = dict(results)
    assert len(names) == len(set(names))
    assert set(names) == FIGURES
    assert set(model.figures) == FIGURES - {"errors", "path_ratio", "period_b_ns"}
    assert figures["errors"] == 0
    assert_planted(figures, model)
    period = cellbench.RING_B_PERIOD_NS[corner]
    assert figures["period_b_ns"] == period
    assert figures["path_ratio"] == pytest.approx(figures["path_ns"] / (period / 2), rel=1e-12)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_scan_offsets_one_step_either_side_of_the_planted_time(ideal_waves, kind, rising):
    plant = Plant()
    offsets = scan_offsets(kind)
    inside = first_passing(offsets, scan_planted(plant, kind, rising))
    outside = max(offset for offset in offsets if offset < inside)
    tests = {test.offset: test for tests in scan_flops().values() for test in tests
             if test.kind == kind and test.rising == rising}

    taken, clock_q = scan_result(ideal_waves, tests[inside])
    assert taken
    assert clock_q == pytest.approx(plant.scan_clk_q_ps[rising], abs=DELAY_TOL)

    taken, clock_q = scan_result(ideal_waves, tests[outside])
    assert not taken and clock_q == math.inf


@pytest.mark.parametrize("shift, moves", [(-1, False), (1, True)],
                         ids=["a ps inside", "a ps outside"])
def test_planted_time_a_picosecond_either_side_of_an_offset(tmp_path, shift, moves):
    default = Plant()
    setup, hold = {}, {}
    for rising in (True, False):
        setup[rising] = first_passing(cellbench.SETUP_PS, default.setup_ps[rising]) + shift
        hold[rising] = first_passing(cellbench.HOLD_PS, default.hold_ps[rising]) + shift
    figures, model = figures_of(tmp_path, Plant(setup_ps=setup, hold_ps=hold))
    for kind, planted in (("setup", setup), ("hold", hold)):
        for rising in (True, False):
            label = f"{kind}_{'rise' if rising else 'fall'}_ps"
            grid = planted[rising] - shift
            step = min(offset for offset in scan_offsets(kind) if offset > grid) - grid
            assert figures[label] == grid + (step if moves else 0)
            assert figures[label] == model.figures[label]


@pytest.mark.parametrize("excess, moves", [(-0.01, False), (0.01, True)],
                         ids=[f"{cellbench.PUSH_OUT - 0.01:.2f} of nominal",
                              f"{cellbench.PUSH_OUT + 0.01:.2f} of nominal"])
def test_push_out_just_inside_and_just_past_the_limit(tmp_path, excess, moves):
    factor = cellbench.PUSH_OUT + excess
    push = {(kind, rising): factor for kind in ("setup", "hold") for rising in (True, False)}
    figures, model = figures_of(tmp_path, Plant(push=push))
    default = build(Plant()).figures
    for kind in ("setup", "hold"):
        for sense in ("rise", "fall"):
            label = f"{kind}_{sense}_ps"
            assert figures[label] == model.figures[label]
            assert (figures[label] > default[label]) == moves
    assert figures["errors"] == 0


@pytest.mark.parametrize("share, factor, refused", [
    (cellbench.LOW, 0.99, False), (cellbench.LOW, 1.01, True),
    (cellbench.HIGH, 0.99, True), (cellbench.HIGH, 1.01, False)],
    ids=["just under low", "just over low", "just under high", "just over high"])
def test_logic_level_either_side_of_a_threshold(tmp_path, share, factor, refused):
    level = share * factor * VDD
    rails = {"g_inv": (level, VDD) if share < 0.5 else (0.0, level)}
    plant = Plant(rails=rails)
    if refused:
        with pytest.raises(MeasureError, match="neither 0 nor 1"):
            figures_of(tmp_path, plant)
    else:
        figures, _ = figures_of(tmp_path, plant)
        assert figures["errors"] == 0


# ---------------------------------------------------------------------------
# Worst, least and greatest picks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("larger_first", [True, False], ids=["larger first", "larger second"])
def test_worst_gate_delay_of_two_arcs(tmp_path, larger_first):
    arcs = build(Plant()).gate_arcs
    arc_ps, worst = {}, {}
    for index, (gate, (first, second, *_)) in enumerate(arcs.items()):
        worst[gate] = 150 + 10 * index
        slower, slow = worst[gate], worst[gate] - 25
        arc_ps[gate, first] = slower if larger_first else slow
        arc_ps[gate, second] = slow if larger_first else slower
    figures, _ = figures_of(tmp_path, Plant(arc_ps=arc_ps))
    for gate in TRUTH:
        assert figures[f"{gate}_ps"] == pytest.approx(worst[gate], abs=DELAY_TOL)
    assert figures["errors"] == 0


@pytest.mark.parametrize("larger_first", [True, False], ids=["first edge slowest",
                                                            "last edge slowest"])
def test_clock_to_q_and_gclk_are_the_largest_of_their_edges(tmp_path, larger_first):
    default = build(Plant())
    rises, pulses = default.rise_edges, default.gclk_edges
    assert len(rises) >= 2 and len(pulses) >= 2
    slow, fast = (0, -1) if larger_first else (-1, 0)
    edge_ps = {rises[slow]: 260, rises[fast]: 240}
    gclk_edge_ps = {pulses[slow]: 130, pulses[fast]: 115}
    figures, _ = figures_of(tmp_path, Plant(edge_ps=edge_ps, gclk_edge_ps=gclk_edge_ps))
    assert figures["clk_q_rise_ps"] == pytest.approx(260, abs=DELAY_TOL)
    assert figures["clk_gclk_ps"] == pytest.approx(130, abs=DELAY_TOL)
    assert figures["clk_q_fall_ps"] == pytest.approx(Plant().clk_q_ps[1], abs=DELAY_TOL)


@pytest.mark.parametrize("slope", [60, -60], ids=["higher bit slower", "lower bit slower"])
def test_worst_counter_bit_settle(tmp_path, slope):
    bits = range(cellbench.COUNTER_BITS)
    settle = tuple(700 + slope * (i - 4.5) for i in bits)
    figures, model = figures_of(tmp_path, Plant(settle_ps=settle))
    moving = {i for entries in model.moving.values() for i, _, _ in entries}
    assert len(moving) >= 2
    slowest = max(moving) if slope > 0 else min(moving)
    assert figures["carry_ns"] == pytest.approx(1e-3 * settle[slowest], abs=PATH_TOL)
    assert figures["path_ns"] == pytest.approx(model.figures["path_ns"], abs=PATH_TOL)
    assert figures["errors"] == 0


def scan_results(passing_from: int, nominal: float = 200.0) -> list[tuple[int, bool, float]]:
    results = []
    for offset in cellbench.SETUP_PS:
        taken = offset >= passing_from
        results.append((offset, taken, nominal if taken else math.inf))
    return results


@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_scan_time_takes_the_results_in_either_order(reverse):
    offsets = cellbench.SETUP_PS
    least = offsets[len(offsets) // 2]
    results = scan_results(least)

    # a lone pass below the fails does not count
    lone = offsets[2]
    results[2] = (lone, True, 200.0)
    assert scan_time(sorted(results, reverse=reverse), "setup_rise_ps") == least


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

def quiet_vector() -> tuple[str, int]:
    """A gate and a vector whose output, if wrong, makes no arc of its own."""
    vectors = cellbench.GATE_VECTORS
    for gate, truth in TRUTH.items():
        levels = [truth(a, b) for a, b in vectors]
        for k in range(1, len(vectors)):
            after = levels[k + 1] if k + 1 < len(vectors) else levels[k]
            if levels[k - 1] == levels[k] == after:
                return gate, k
    raise AssertionError("no gate keeps its output over three vectors")


def test_a_wrong_gate_output_is_one_error(tmp_path):
    figures, _ = figures_of(tmp_path, Plant(gate_wrong={quiet_vector()}))
    assert figures["errors"] == 1


def test_a_wrong_flop_capture_is_one_error(tmp_path):
    edge = build(Plant()).quiet_edges[-1]
    figures, _ = figures_of(tmp_path, Plant(flop_wrong={edge}))
    assert figures["errors"] == 1


def test_a_gclk_pulse_that_should_be_blocked_is_one_error(tmp_path):
    # The enable rises while the clock is high, so the latch must hold the pulse back
    enable = build(Plant()).nets["cgen"]
    edges = cellbench.CLOCK_EDGES
    blocked = []
    for when, expected in cellbench.GCLK_SAMPLES:
        k = max(i for i, edge in enumerate(edges) if edge < when)
        if not expected and when < edges[k] + cellbench.CLOCK_HIGH and enable.at(when):
            blocked.append(k)
    assert blocked
    figures, _ = figures_of(tmp_path, Plant(gclk_extra={blocked[0]}))
    assert figures["errors"] == 1


@pytest.mark.parametrize("last", [True, False], ids=["at the last count", "early"])
def test_a_wrong_counter_state_counts_each_wrong_sample(tmp_path, last):
    counter = min(cellbench.COUNTER_PRESET, key=cellbench.COUNTER_PRESET.get)
    clock = 1e-3 * Plant().counter_clock_ps
    counted = [k for k, edge in enumerate(cellbench.COUNTER_EDGES)
               if edge + clock < cellbench.COUNTER_CLEAR[0]]
    edge = counted[-1] if last else counted[1]
    wrong = counter_expected(cellbench.COUNTER_PRESET[counter])[edge] ^ 0b100
    figures, _ = figures_of(tmp_path, Plant(counter_load={(counter, edge): wrong}))
    assert figures["errors"] == len([k for k in counted if k >= edge])


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_a_missing_record_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        cell_figures(tmp_path / cellbench.DATA, VDD, CORNER)


def test_an_empty_record_is_refused(tmp_path):
    path = tmp_path / cellbench.DATA
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        cell_figures(path, VDD, CORNER)


def test_a_wrong_header_is_refused(tmp_path, ideal):
    lines = ideal[0].read_text().splitlines()
    lines[0] = lines[0].replace("v(fq)", "v(fq_b)")
    path = tmp_path / cellbench.DATA
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="header"):
        cell_figures(path, VDD, CORNER)


def test_a_field_that_is_not_a_number_is_refused(tmp_path, ideal):
    lines = ideal[0].read_text().splitlines()
    fields = lines[10].split()
    fields[3] = "1.8V"
    lines[10] = " ".join(fields)
    path = tmp_path / cellbench.DATA
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        cell_figures(path, VDD, CORNER)


def test_a_record_that_ends_before_the_stop_is_refused(tmp_path):
    plant = Plant()
    path = write_record(tmp_path / cellbench.DATA, build(plant), plant,
                        stop=cellbench.STOP - 0.5)
    with pytest.raises(MeasureError, match="before"):
        cell_figures(path, VDD, CORNER)


@pytest.mark.parametrize("supply", [0.0, -VDD, math.nan], ids=["zero", "negative", "nan"])
def test_a_supply_that_is_not_positive_is_refused(ideal, supply):
    with pytest.raises(MeasureError, match="supply"):
        cell_figures(ideal[0], supply, CORNER)


def test_an_unknown_corner_is_refused(ideal):
    with pytest.raises(MeasureError, match="nocorner"):
        cell_figures(ideal[0], VDD, "nocorner")


def test_a_scan_that_passes_at_its_least_offset_is_refused(tmp_path):
    # A 1's capture window that opens after the edge must still overlap the
    # 0's window, or the ideal flop takes neither, so both holds move late
    plant = Plant(setup_ps={True: min(cellbench.SETUP_PS) - 20, False: 71},
                  hold_ps={True: max(cellbench.HOLD_PS) - 10, False: 150})
    with pytest.raises(MeasureError, match="setup_rise_ps.*does not bracket"):
        figures_of(tmp_path, plant)


def test_a_scan_whose_largest_offset_fails_is_refused(tmp_path):
    plant = Plant(hold_ps={True: -47, False: max(cellbench.HOLD_PS) + 50})
    with pytest.raises(MeasureError, match="hold_fall_ps.*largest offset"):
        figures_of(tmp_path, plant)


def test_scan_time_refuses_a_scan_without_bracket():
    with pytest.raises(MeasureError, match="does not bracket"):
        scan_time(scan_results(min(cellbench.SETUP_PS)), "setup_rise_ps")


def test_scan_time_refuses_a_failing_largest_offset():
    results = scan_results(cellbench.SETUP_PS[3])
    results[-1] = (results[-1][0], False, math.inf)
    with pytest.raises(MeasureError, match="largest offset"):
        scan_time(results, "setup_rise_ps")


def test_scan_time_refuses_repeated_offsets():
    results = scan_results(cellbench.SETUP_PS[3])
    results.append(results[5])
    with pytest.raises(MeasureError, match="repeated offsets"):
        scan_time(results, "setup_rise_ps")


def test_a_gate_output_that_never_crosses_is_refused(tmp_path):
    vectors = cellbench.GATE_VECTORS
    stuck = {("xor2", k) for k, (a, b) in enumerate(vectors) if a ^ b}
    with pytest.raises(MeasureError, match="g_xor2 does not cross"):
        figures_of(tmp_path, Plant(gate_wrong=stuck))


def test_counters_without_a_d_transition_are_refused(tmp_path):
    plant = Plant(counter_flat=set(cellbench.COUNTER_PRESET))
    with pytest.raises(MeasureError, match="no D moved"):
        figures_of(tmp_path, plant)


def moving_partner() -> str | None:
    """A counter such that another counter moves its D in a measured cycle."""
    moving = build(Plant()).moving
    for counter in moving:
        if any(entries for other, entries in moving.items() if other != counter):
            return counter
    return None


def test_a_counter_without_a_d_transition_is_refused(tmp_path):
    counter = moving_partner()
    assert counter is not None, "no counter of the schedule moves its D in a measured cycle"
    with pytest.raises(MeasureError):
        figures_of(tmp_path, Plant(counter_flat={counter}))


# ---------------------------------------------------------------------------
# Stated ring B period against a ring run
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(cellbench.RING_B_PERIOD_NS))
def test_the_stated_period_reads_zero_against_itself(corner):
    frequency = 1e3 / cellbench.RING_B_PERIOD_NS[corner]
    assert cellbench.stated_period_pct(frequency, corner) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale, expected", [(1.01, -0.990099), (0.99, 1.010101)],
                         ids=["ring-faster", "ring-slower"])
def test_a_faster_ring_reads_below_the_stated_period(scale, expected):
    frequency = scale * 1e3 / cellbench.RING_B_PERIOD_NS["tt"]
    assert cellbench.stated_period_pct(frequency, "tt") == pytest.approx(expected, abs=1e-5)


def test_a_stalled_ring_reads_minus_100():
    assert cellbench.stated_period_pct(0.0, "ss_cold") == -100.0


@pytest.mark.parametrize("frequency, corner, message", [
    (150.0, "nocorner", "no ring B period"),
    (150.0, None, "no ring B period"),
    (-1.0, "tt", "not a frequency"),
    (float("nan"), "tt", "not a frequency"),
    (float("inf"), "tt", "not a frequency"),
])
def test_garbled_ring_readings_are_refused(frequency, corner, message):
    with pytest.raises(MeasureError, match=message):
        cellbench.stated_period_pct(frequency, corner)
