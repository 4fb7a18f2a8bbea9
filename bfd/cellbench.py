# ---------------------------------------------------------------------------
# cellbench.py -- logic cells bench: schedule, deck and figures
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from bfd.measure import MeasureError, read_wrdata

# ---------------------------------------------------------------------------
# Schedule, in ns
# ---------------------------------------------------------------------------

EDGE      = 0.05         # source edges, 0 to 100 %
STEP      = "20p"        # largest time step
STOP      = 46.5
DATA      = "cells.txt"
LOW, HIGH = 0.1, 0.9     # a level is read only outside these shares of the supply

# Gates: vector 0 from the start, vector k from GATE_START + (k - 1) GATE_HOLD
GATE_VECTORS = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]
GATE_START   = 1.0
GATE_HOLD    = 2.0
GATES = {
    "inv":      lambda a, b: 1 - a,
    "nand2":    lambda a, b: 1 - (a & b),
    "nor2":     lambda a, b: 1 - (a | b),
    "xor2":     lambda a, b: a ^ b,
    "inv_step": lambda a, b: 1 - a,
}

# Inputs of each gate; inv_step takes a straight from its ideal source, so its
# delay can be set against a hand calculation with a step input
GATE_INPUTS = {gate: ("ga", "gb") for gate in GATES}
GATE_INPUTS["inv_step"] = ("ga_step", "gb")

# Flop and clock gate on a 4 ns clock; clear_n low twice, once across an edge
CLOCK_EDGES  = [2.0 + 4.0 * k for k in range(8)]
CLOCK_HIGH   = 2.0
FLOP_EDGES   = CLOCK_EDGES
FLOP_D       = [1, 0, 1, 1, 0, 1, 1, 1]
FLOP_Q       = [1, 0, 1, 1, 0, 0, 1, 1]
CLEAR_LOW    = [(16.5, 17.0), (21.5, 23.0)]
CLEAR_SAMPLE = 17.3
GATE_ENABLE  = [(0.0, 0), (6.5, 1), (14.5, 0)]        # rises and falls while clk is high
GCLK_SAMPLES = [(3.0, 0), (7.5, 0), (11.0, 1), (15.5, 1), (19.0, 0)]

# Setup and hold scans. Each scan spreads its offsets over a few flops, and
# each flop takes one offset every two edges of a 2.5 ns clock: the first
# edge sets the old level, the second is the test.
SCAN_PERIOD   = 2.5
SCAN_HIGH     = 1.25
SCAN_START    = 1.25
SCAN_TESTS    = 9          # tests a flop
SCAN_SAMPLE   = 2.0        # after the test edge
HOLD_LEAD     = 1.0        # new level this long before a hold test's edge
SETUP_PS      = list(range(-100, 401, 20))
HOLD_PS       = list(range(-300, 201, 20))
PUSH_OUT      = 1.1        # largest clock-to-q against the scan's own nominal

# Counters on an 8 ns clock, preset by .ic, cleared between the fourth and
# fifth edge
COUNTER_EDGES  = [2.0 + 8.0 * k for k in range(5)]
COUNTER_HIGH   = 2.0
COUNTER_CLEAR  = (28.7, 31.0)
COUNTER_BITS   = 10
COUNTER_PRESET = {"ca": 510, "cb": 1021}
COUNTER_SAMPLE = 2.5      # after each edge, before the clear
CLEARED_SAMPLE = 30.8
CLEAR_DRIVERS  = 4        # bfd_inv in parallel on the counters' clear_n

# Period of ring B at code 0 from the ring bench of bfd_osc (the pair's fastest
# ring B clock, at pointer 126); take it again whenever the pair changes
RING_B_PERIOD_NS = {"tt": 1e3 / 158.83, "ss_cold": 1e3 / 113.81, "ff_hot": 1e3 / 183.00}


def stated_period_pct(frequency_mhz: float, corner: str | None) -> float:
    """How far the ring B period that a ring run measured lies above the one
    that this bench states, in percent; a stalled ring reads -100."""
    if corner not in RING_B_PERIOD_NS:
        raise MeasureError(f"no ring B period for corner {corner!r}; known: "
                           f"{', '.join(sorted(RING_B_PERIOD_NS))}")
    if not math.isfinite(frequency_mhz) or frequency_mhz < 0:
        raise MeasureError(f"ring B frequency {frequency_mhz} MHz is not a frequency")
    if frequency_mhz == 0:
        return -100.0
    return 100.0 * (1e3 / frequency_mhz / RING_B_PERIOD_NS[corner] - 1)


def counter_expected(preset: int) -> list[int]:
    """Count after each counter edge: four from the preset, then 1 after the clear."""
    values, count = [], preset
    for _ in COUNTER_EDGES[:-1]:
        count = min(count + 1, 2 ** COUNTER_BITS - 1)
        values.append(count)
    return values + [1]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _pwl(steps: list[tuple[float, int]], name: str, node: str, invert: bool) -> str:
    """Ideal source of a driver's input; the driver inverts it."""
    points: list[tuple[float, int]] = []
    level = None
    if any(later[0] < earlier[0] for earlier, later in zip(steps, steps[1:])):
        raise ValueError(f"{name}: steps out of time order")
    for when, value in steps:
        value = 1 - value if invert else value
        if level is None:
            points.append((0.0, value))
        elif value != level:
            if when < points[-1][0]:
                raise ValueError(f"{name}: a step at {when} ns comes within an edge of the last")
            points += [(when, level), (when + EDGE, value)]
        level = value
    text = " ".join(f"{t:.4f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def _driven(net: str, steps: list[tuple[float, int]], drivers: int = 1) -> list[str]:
    """A net driven by bfd_inv from an ideal source, as a cell input sees it."""
    lines = [_pwl(steps, f"V{net}", f"{net}_src", invert=True)]
    for k in range(drivers):
        suffix = f"_{k}" if drivers > 1 else ""
        lines.append(f"Xdrv_{net}{suffix} {net}_src {net} vdd 0 bfd_inv")
    return lines


def _clock(edges: list[float], high: float) -> list[tuple[float, int]]:
    steps = [(0.0, 0)]
    for edge in edges:
        steps += [(edge, 1), (edge + high, 0)]
    return steps


def _loads(net: str, count: int) -> list[str]:
    return [f"Xload_{net}_{k} {net} load_{net}_{k} vdd 0 bfd_inv" for k in range(count)]


def gate_steps(bit: int) -> list[tuple[float, int]]:
    return [(0.0 if k == 0 else GATE_START + (k - 1) * GATE_HOLD, vector[bit])
            for k, vector in enumerate(GATE_VECTORS)]


def flop_d_steps() -> list[tuple[float, int]]:
    return [(0.0 if k == 0 else edge - CLOCK_HIGH, value)
            for k, (edge, value) in enumerate(zip(FLOP_EDGES, FLOP_D))]


def clear_steps(lows: list[tuple[float, float]]) -> list[tuple[float, int]]:
    steps = [(0.0, 1)]
    for start, stop in lows:
        steps += [(start, 0), (stop, 1)]
    return steps


@dataclass(frozen=True)
class ScanTest:
    kind:    str            # setup or hold
    rising:  bool           # sense of the value under test
    offset:  int            # ps before (setup) or after (hold) the test edge
    flop:    str
    edge:    float          # test edge, ns


def scan_flops() -> dict[str, list[ScanTest]]:
    """Tests of every scan flop, in time order."""
    flops: dict[str, list[ScanTest]] = {}
    for kind, offsets in (("setup", SETUP_PS), ("hold", HOLD_PS)):
        for rising in (True, False):
            for index in range(0, len(offsets), SCAN_TESTS):
                flop = f"{kind}_{'r' if rising else 'f'}{index // SCAN_TESTS}"
                flops[flop] = [
                    ScanTest(kind, rising, offset, flop,
                             SCAN_START + (2 * slot + 1) * SCAN_PERIOD)
                    for slot, offset in enumerate(offsets[index:index + SCAN_TESTS])]
    return flops


def scan_edges() -> list[float]:
    count = 2 * max(len(tests) for tests in scan_flops().values())
    return [SCAN_START + k * SCAN_PERIOD for k in range(count)]


def scan_steps(tests: list[ScanTest]) -> list[tuple[float, int]]:
    """d of one scan flop: the old level through each first edge, then the test."""
    steps: list[tuple[float, int]] = []
    for test in tests:
        new = 1 if test.rising else 0
        old = 1 - new
        offset = test.offset / 1e3
        back = test.edge + 0.5 * SCAN_PERIOD
        if test.kind == "setup":
            steps += [(test.edge - 2 * SCAN_PERIOD + 0.5 * SCAN_PERIOD, old),
                      (test.edge - offset, new), (back, old)]
        else:
            steps += [(test.edge - 2 * SCAN_PERIOD + 0.5 * SCAN_PERIOD, old),
                      (test.edge - HOLD_LEAD, new), (test.edge + offset, old)]
    steps[0] = (0.0, steps[0][1])
    return steps


def counter_subcircuit() -> list[str]:
    """Saturating synchronous counter with an inverting ripple carry.

    The carry c(i) = q0 ... q(i-1) alternates between a NAND, which gives
    k(i) = not c(i) at even i, and a NOR of k(i-1) and not q(i-1), which
    gives c(i) at odd i, so each bit adds one gate to the ripple. k10 is
    not sat, and each bit's toggle c(i) and not sat is taken in the
    polarity that the ripple gives there."""
    bits = range(COUNTER_BITS)
    q = [f"q{i}" for i in bits]
    lines = [f".subckt count10 clk clear_n {' '.join(q)} vdd vss"]

    # flops and the inverted outputs
    for i in bits:
        lines.append(f"Xb{i} d{i} clk clear_n q{i} vdd vss bfd_dff")
        if i:
            lines.append(f"Xn{i} q{i} nq{i} vdd vss bfd_inv")

    # ripple carry
    lines.append("Xk2 q0 q1 k2 vdd vss bfd_nand2")
    for i in range(3, COUNTER_BITS + 1):
        if i % 2:
            lines.append(f"Xc{i} k{i - 1} nq{i - 1} c{i} vdd vss bfd_nor2")
        else:
            lines.append(f"Xk{i} c{i - 1} q{i - 1} k{i} vdd vss bfd_nand2")

    # Two NAND2 in parallel drive not sat, which seven inputs read
    last = COUNTER_BITS
    lines.append(f"Xk{last}b c{last - 1} q{last - 1} k{last} vdd vss bfd_nand2")
    lines.append(f"Xsat k{last} sat vdd vss bfd_inv")

    # toggles and next state
    lines.append(f"Xd0 q0 k{last} d0 vdd vss bfd_xor2")
    for i in range(1, COUNTER_BITS):
        if i % 2:
            carry = "q0" if i == 1 else f"c{i}"
            lines.append(f"Xt{i} {carry} k{last} nt{i} vdd vss bfd_nand2")
            lines.append(f"Xd{i} nq{i} nt{i} d{i} vdd vss bfd_xor2")
        else:
            lines.append(f"Xt{i} k{i} sat t{i} vdd vss bfd_nor2")
            lines.append(f"Xd{i} q{i} t{i} d{i} vdd vss bfd_xor2")
    lines.append(".ends count10")
    return lines


def deck_text(generator: str) -> str:
    lines = ["* cells -- logic cells: functions, flop timing and a 10-bit counter",
             f"* generated by {generator}", "",
             "Vdd vdd 0 {vdd}", ""]

    # gates with three inverters of load
    lines += ["* gates"]
    lines += _driven("ga", gate_steps(0)) + _driven("gb", gate_steps(1))
    lines.append(_pwl(gate_steps(0), "Vga_step", "ga_step", invert=False))
    lines += ["Xinv_step ga_step g_inv_step vdd 0 bfd_inv",
              "Xinv ga g_inv vdd 0 bfd_inv",
              "Xnand2 ga gb g_nand2 vdd 0 bfd_nand2",
              "Xnor2 ga gb g_nor2 vdd 0 bfd_nor2",
              "Xxor2 ga gb g_xor2 vdd 0 bfd_xor2"]
    for gate in GATES:
        lines += _loads(f"g_{gate}", 3)

    # flop with clear, and the clock gate, on the 4 ns clock
    lines += ["", "* flop and clock gate"]
    lines += _driven("ck", _clock(CLOCK_EDGES, CLOCK_HIGH))
    lines += _driven("fd", flop_d_steps()) + _driven("fclr", clear_steps(CLEAR_LOW))
    lines += _driven("cgen", GATE_ENABLE)
    lines += ["Xdff fd ck fclr fq vdd 0 bfd_dff", "Xcg ck cgen cg_gclk vdd 0 bfd_clkgate"]
    lines += _loads("fq", 3) + _loads("cg_gclk", 3)

    # scan flops, each with its own clock driver and one inverter of load
    lines += ["", "* setup and hold scans"]
    lines.append(_pwl(_clock(scan_edges(), SCAN_HIGH), "Vsck", "sck_src", invert=True))
    for flop, tests in scan_flops().items():
        lines += _driven(f"d_{flop}", scan_steps(tests))
        lines += [f"Xck_{flop} sck_src ck_{flop} vdd 0 bfd_inv",
                  f"Xs_{flop} d_{flop} ck_{flop} vdd q_{flop} vdd 0 bfd_dff"]
        lines += _loads(f"q_{flop}", 1)

    # counters, each clocked through a clock gate held enabled
    lines += ["", "* counters"]
    lines += counter_subcircuit()
    lines += _driven("kc", _clock(COUNTER_EDGES, COUNTER_HIGH))
    lines += _driven("kclr", clear_steps([COUNTER_CLEAR]), CLEAR_DRIVERS)
    for counter, preset in COUNTER_PRESET.items():
        q = " ".join(f"{counter}_q{i}" for i in range(COUNTER_BITS))
        lines += [f"Xg_{counter} kc vdd {counter}_clk vdd 0 bfd_clkgate",
                  f"X{counter} {counter}_clk kclr {q} vdd 0 count10"]
        for i in range(COUNTER_BITS):
            level = "0" if preset >> i & 1 else "{vdd}"
            lines.append(f".ic v(x{counter}.xb{i}.s)={level}")

    vectors = " ".join(saved_vectors())
    lines += ["", ".control",
              "set num_threads = 1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt = 12",
              f"save {vectors}",
              f"tran {STEP} {STOP:.3f}n 0 {STEP}",
              f"wrdata {DATA} {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def saved_vectors() -> list[str]:
    nets = ["ga", "gb", "ga_step"] + [f"g_{gate}" for gate in GATES]
    nets += ["ck", "fd", "fclr", "fq", "cgen", "cg_gclk"]
    for flop in scan_flops():
        nets += [f"ck_{flop}", f"q_{flop}"]
    for counter in COUNTER_PRESET:
        nets.append(f"{counter}_clk")
        nets += [f"{counter}_q{i}" for i in range(COUNTER_BITS)]
        nets += [f"x{counter}.d{i}" for i in range(COUNTER_BITS)]
    return [f"v({net})" for net in nets]


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

@dataclass
class Waves:
    times:  list[float]          # ns
    values: dict[str, list[float]]
    supply: float

    def level(self, net: str, when: float) -> int:
        """Logic level at a time; a voltage between the thresholds is refused."""
        value = self.value(net, when)
        if value <= LOW * self.supply:
            return 0
        if value >= HIGH * self.supply:
            return 1
        raise MeasureError(f"{net} at {when:.3f} ns is {value:.3f} V, neither 0 nor 1")

    def value(self, net: str, when: float) -> float:
        times, values = self.times, self.values[net]
        if not times[0] <= when <= times[-1]:
            raise MeasureError(f"{net}: {when:.3f} ns is outside the record")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= when:
                low = middle
            else:
                high = middle
        t0, t1 = times[low], times[high]
        return values[low] if t1 == t0 else \
            values[low] + (values[high] - values[low]) * (when - t0) / (t1 - t0)

    def crossings(self, net: str, start: float, stop: float) -> list[tuple[float, bool]]:
        """Mid-supply crossings inside start to stop, each with its sense (True: up)."""
        times, values, middle = self.times, self.values[net], 0.5 * self.supply
        found = []
        for k in range(1, len(times)):
            if times[k] <= start or times[k - 1] >= stop:
                continue
            v0, v1 = values[k - 1], values[k]
            if (v0 < middle) != (v1 < middle):
                when = times[k - 1] + (middle - v0) * (times[k] - times[k - 1]) / (v1 - v0)
                if start < when <= stop:
                    found.append((when, v1 > v0))
        return found

    def first_crossing(self, net: str, start: float, stop: float) -> tuple[float, bool]:
        found = self.crossings(net, start, stop)
        if not found:
            raise MeasureError(f"{net} does not cross mid-supply between {start:.3f} "
                               f"and {stop:.3f} ns")
        return found[0]


def read_waves(path: str | Path, supply: float) -> Waves:
    if not math.isfinite(supply) or supply <= 0:
        raise MeasureError(f"supply {supply} V is not positive and finite")
    vectors = saved_vectors()
    rows = read_wrdata(path, ["time"] + vectors)
    times = [row[0] * 1e9 for row in rows]
    if times[-1] < STOP - 0.01:
        raise MeasureError(f"record ends at {times[-1]:.3f} ns, before {STOP} ns")
    values = {vector[2:-1]: [row[k] for row in rows] for k, vector in enumerate(vectors, 1)}
    return Waves(times, values, supply)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def gate_figures(waves: Waves) -> tuple[int, dict[str, float]]:
    """Errors of every gate at every vector and the worst delay of each gate, in ps."""
    errors = 0
    delays: dict[str, float] = {}
    for gate, function in GATES.items():
        worst = 0.0
        for k, (a, b) in enumerate(GATE_VECTORS):
            end = GATE_START + k * GATE_HOLD - 0.3
            if waves.level(f"g_{gate}", end) != function(a, b):
                errors += 1
            if k == 0:
                continue
            start = GATE_START + (k - 1) * GATE_HOLD
            previous = GATE_VECTORS[k - 1]
            if function(*previous) == function(a, b):
                continue
            changed = GATE_INPUTS[gate][0 if previous[0] != a else 1]
            t_in, _ = waves.first_crossing(changed, start, end)
            found = waves.crossings(f"g_{gate}", t_in - 0.05, end)
            if not found:
                raise MeasureError(f"g_{gate} does not cross mid-supply after {t_in:.3f} ns")
            t_out, _ = found[-1]
            worst = max(worst, 1e3 * (t_out - t_in))
        if worst <= 0:
            raise MeasureError(f"{gate}: no delay measured")
        delays[gate] = worst
    return errors, delays


def flop_figures(waves: Waves) -> tuple[int, dict[str, float]]:
    """Errors of the flop and the clock gate; clock-to-q, clear-to-q and
    clock-to-gclk delays in ps."""
    errors = 0
    rise, fall = [], []
    for edge, expected in zip(FLOP_EDGES, FLOP_Q):
        if waves.level("fq", edge + 1.8) != expected:
            errors += 1
    for edge, expected in zip(FLOP_EDGES, FLOP_Q):
        if any(start <= edge <= stop for start, stop in CLEAR_LOW):
            continue
        if waves.level("fq", edge - 0.1) == expected:
            continue
        t_clock, _ = waves.first_crossing("ck", edge - 0.2, edge + 0.5)
        found = waves.crossings("fq", t_clock, edge + 1.8)
        if not found:
            raise MeasureError(f"fq does not cross mid-supply after the edge at {edge} ns")
        t_q, up = found[-1]
        (rise if up else fall).append(1e3 * (t_q - t_clock))
    if waves.level("fq", CLEAR_SAMPLE) != 0:
        errors += 1
    start = CLEAR_LOW[0][0]
    t_clear, _ = waves.first_crossing("fclr", start - 0.2, start + 0.5)
    t_q, _ = waves.first_crossing("fq", t_clear, CLEAR_SAMPLE)
    clear = 1e3 * (t_q - t_clear)

    gclk = []
    for when, expected in GCLK_SAMPLES:
        if waves.level("cg_gclk", when) != expected:
            errors += 1
        if expected:
            edge = max(e for e in CLOCK_EDGES if e < when)
            t_clock, _ = waves.first_crossing("ck", edge - 0.2, edge + 0.5)
            t_gclk, _ = waves.first_crossing("cg_gclk", t_clock, when)
            gclk.append(1e3 * (t_gclk - t_clock))
    if not rise or not fall or not gclk:
        raise MeasureError("flop or clock gate: a delay was not measured")
    return errors, {"clk_q_rise_ps": max(rise), "clk_q_fall_ps": max(fall),
                    "clear_q_ps": clear, "clk_gclk_ps": max(gclk)}


def scan_result(waves: Waves, test: ScanTest) -> tuple[bool, float]:
    """Whether a scan flop took its test value, and its clock-to-q in ps."""
    wanted = 1 if test.rising else 0
    clock = f"ck_{test.flop}"
    t_clock, _ = waves.first_crossing(clock, test.edge - 0.2, test.edge + 0.5)
    sample = test.edge + SCAN_SAMPLE
    if waves.level(f"q_{test.flop}", sample) != wanted:
        return False, math.inf
    found = [when for when, up in waves.crossings(f"q_{test.flop}", t_clock, sample)
             if up == test.rising]
    if not found:
        raise MeasureError(f"q_{test.flop}: no edge after the test edge at {test.edge} ns")
    return True, 1e3 * (found[-1] - t_clock)


def scan_time(results: list[tuple[int, bool, float]], label: str) -> float:
    """Least offset from which every larger offset passes, in ps.

    results holds (offset, taken, clock-to-q); a pass takes the value within
    PUSH_OUT of the clock-to-q at the largest offset. Both ends of the scan
    must decide, so a scan that passes or fails throughout is refused."""
    ordered = sorted(results)
    if len({offset for offset, _, _ in ordered}) != len(ordered):
        raise MeasureError(f"{label}: repeated offsets")
    offset_max, taken_max, nominal = ordered[-1]
    if not taken_max or not math.isfinite(nominal) or nominal <= 0:
        raise MeasureError(f"{label}: the largest offset {offset_max} ps fails")
    passes = [taken and clock_q <= PUSH_OUT * nominal for _, taken, clock_q in ordered]
    if passes[0]:
        raise MeasureError(f"{label}: the least offset {ordered[0][0]} ps passes, "
                           "so the scan does not bracket the time")
    first = len(passes)
    while first > 0 and passes[first - 1]:
        first -= 1
    return float(ordered[first][0])


def scan_figures(waves: Waves) -> dict[str, float]:
    groups: dict[tuple[str, bool], list[tuple[int, bool, float]]] = {}
    for tests in scan_flops().values():
        for test in tests:
            taken, clock_q = scan_result(waves, test)
            groups.setdefault((test.kind, test.rising), []).append((test.offset, taken, clock_q))
    figures = {}
    for (kind, rising), results in groups.items():
        label = f"{kind}_{'rise' if rising else 'fall'}_ps"
        figures[label] = scan_time(results, label)
    return figures


def counter_figures(waves: Waves, setup_rise: float, setup_fall: float
                    ) -> tuple[int, dict[str, float]]:
    """Errors of both counters, and their longest path from the clock at the
    flops to a settled D plus the setup of that D's sense, in ns."""
    errors = 0
    settle, path = 0.0, 0.0
    for counter, preset in COUNTER_PRESET.items():
        for edge, expected in zip(COUNTER_EDGES, counter_expected(preset)):
            value = sum(waves.level(f"{counter}_q{i}", edge + COUNTER_SAMPLE) << i
                        for i in range(COUNTER_BITS))
            if value != expected:
                errors += 1
        if any(waves.level(f"{counter}_q{i}", CLEARED_SAMPLE) for i in range(COUNTER_BITS)):
            errors += 1

        # Cycles clear of the asynchronous clear, each up to the next clock
        # at the flops, so that a D settling late still counts
        moved = False
        for first, second in zip(COUNTER_EDGES, COUNTER_EDGES[1:]):
            if first < COUNTER_CLEAR[1] and COUNTER_CLEAR[0] < second:
                continue
            t_clock, _ = waves.first_crossing(f"{counter}_clk", first - 0.2, first + 1.0)
            t_next, _ = waves.first_crossing(f"{counter}_clk", second - 0.2, second + 1.0)
            for i in range(COUNTER_BITS):
                found = waves.crossings(f"x{counter}.d{i}", t_clock, t_next)
                if not found:
                    continue
                moved = True
                when, up = found[-1]
                settle = max(settle, when - t_clock)
                path = max(path, when - t_clock + 1e-3 * (setup_rise if up else setup_fall))
        if not moved:
            raise MeasureError(f"{counter}: no D moved after a clock edge")
    return errors, {"carry_ns": settle, "path_ns": path}


def cell_figures(path: str | Path, supply: float, corner: str) -> list[tuple[str, float]]:
    if corner not in RING_B_PERIOD_NS:
        raise MeasureError(f"no ring B period for corner {corner!r}; known: "
                           f"{', '.join(sorted(RING_B_PERIOD_NS))}")
    waves = read_waves(path, supply)
    gate_errors, gate_delays = gate_figures(waves)
    flop_errors, flop_delays = flop_figures(waves)
    scan = scan_figures(waves)
    count_errors, count = counter_figures(waves, scan["setup_rise_ps"], scan["setup_fall_ps"])
    period = RING_B_PERIOD_NS[corner]
    figures = [("errors", float(gate_errors + flop_errors + count_errors)),
               ("path_ratio", count["path_ns"] / (0.5 * period)),
               ("path_ns", count["path_ns"]), ("carry_ns", count["carry_ns"]),
               ("period_b_ns", period)]
    figures += [(f"{gate}_ps", delay) for gate, delay in gate_delays.items()]
    figures += sorted(flop_delays.items()) + sorted(scan.items())
    return figures
