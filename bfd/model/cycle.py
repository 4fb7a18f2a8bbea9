# ---------------------------------------------------------------------------
# cycle.py -- ring B cycle model of the BFD logic
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from bisect import bisect_right
from dataclasses import dataclass, field, fields
from numbers import Integral
from typing import Callable, NamedTuple, Sequence

import numpy as np

from bfd.model.counts import (GUARD, LOW_RUN, MAX_SIGMA, PIPELINE, SATURATION, ModelError,
                              _real)

POINTER_LAST = 126          # last pointer of the search and of track
TRIM_LAST    = 127          # largest trim_in, 7 bits
CODE_LAST    = 63           # last code of each ring's 6-bit bank
LOCK_COUNT   = 272
TRACK_LOW    = 224
TRACK_HIGH   = 448
TRACK_RUN    = 4            # captures in a row before a track step
NORMAL_BLOCK = 4096         # jitter draws taken at once

# Actions that an edge record names
ARM     = "arm"
CAPTURE = "capture"
GUARDED = "guard"
LOAD    = "load"


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def check_level(name: str, value) -> int:
    """A logic level, 0 or 1 (booleans count)."""
    if isinstance(value, (bool, np.bool_)):
        return int(value)
    if isinstance(value, Integral) and value in (0, 1):
        return int(value)
    raise ModelError(f"{name}: {value!r} is not a level of 0 or 1")


def check_trim(value) -> int:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Integral):
        raise ModelError(f"trim_in: {value!r} is not a whole number")
    if not 0 <= value <= TRIM_LAST:
        raise ModelError(f"trim_in: {value} is outside 0 to {TRIM_LAST}")
    return int(value)


def _whole_in(name: str, value, least: int, most: int) -> int:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Integral):
        raise ModelError(f"{name}: {value!r} is not a whole number")
    if not least <= value <= most:
        raise ModelError(f"{name}: {value} is outside {least} to {most}")
    return int(value)


def check_edge_times(edge_times) -> list[float]:
    """A non-empty sequence of finite, strictly increasing ring B edge times."""
    try:
        times = [_real("edge time", time) for time in edge_times]
    except TypeError:
        raise ModelError(f"edge times: {edge_times!r} is not a sequence") from None
    if not times:
        raise ModelError("edge times: the sequence is empty")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise ModelError(f"edge times: edge {index} at {times[index]} does not follow "
                             f"edge {index - 1} at {times[index - 1]}")
    return times


# ---------------------------------------------------------------------------
# Comparators on the count bits
# ---------------------------------------------------------------------------

def _bits(count: int) -> list[int]:
    return [(count >> bit) & 1 for bit in range(10)]


def reaches_lock(count: int) -> int:
    """count >= 272, as the loop's gates decode it."""
    b = _bits(count)
    return b[9] | (b[8] & (b[7] | b[6] | b[5] | b[4]))


def below_track(count: int) -> int:
    """count < 224."""
    b = _bits(count)
    return 1 - (b[9] | b[8] | (b[7] & b[6] & b[5]))


def above_track(count: int) -> int:
    """count > 448."""
    b = _bits(count)
    return b[9] | (b[8] & b[7] & b[6] & (b[5] | b[4] | b[3] | b[2] | b[1] | b[0]))


def codes(pointer: int) -> tuple[int, int]:
    """Trim codes of ring A and ring B at a pointer."""
    return min(pointer, CODE_LAST), CODE_LAST - max(pointer - CODE_LAST, 0)


# ---------------------------------------------------------------------------
# Piecewise-constant inputs
# ---------------------------------------------------------------------------

class Wave:
    """An input that holds its initial value until its first step, then each
    (time in ns, value) step's value from that time on."""

    def __init__(self, initial, steps=()):
        try:
            pairs = [tuple(step) for step in steps]
        except TypeError:
            raise ModelError(f"wave: steps {steps!r} are not (time, value) pairs") from None
        if any(len(pair) != 2 for pair in pairs):
            raise ModelError(f"wave: steps {steps!r} are not (time, value) pairs")
        self.initial = initial
        self.times = [_real("wave step time", time) for time, _ in pairs]
        self.values = [value for _, value in pairs]
        for index in range(1, len(self.times)):
            if self.times[index] <= self.times[index - 1]:
                raise ModelError(f"wave: step at {self.times[index]} does not follow the "
                                 f"step at {self.times[index - 1]}")

    def __call__(self, time: float):
        index = bisect_right(self.times, time)
        return self.initial if index == 0 else self.values[index - 1]

    def steps(self) -> list[tuple[float, object]]:
        return list(zip(self.times, self.values))

    def checked(self, check: Callable) -> Wave:
        self.initial = check(self.initial)
        self.values = [check(value) for value in self.values]
        return self


def _wave(value, check: Callable) -> Wave:
    wave = value if isinstance(value, Wave) else Wave(value)
    return wave.checked(check)


@dataclass
class Controls:
    """Control inputs of the logic, each a Wave or a constant."""
    enable:    Wave | int = 1
    reset_n:   Wave | int = 1
    trim_load: Wave | int = 0
    trim_in:   Wave | int = 0
    cal_hold:  Wave | int = 0
    track:     Wave | int = 0

    def __post_init__(self):
        for item in fields(self):
            name = item.name
            check = check_trim if name == "trim_in" else (lambda v, n=name: check_level(n, v))
            setattr(self, name, _wave(getattr(self, name), check))

    def asynchronous_steps(self, until: float) -> list[tuple[float, str, int]]:
        """Steps of enable and reset_n up to a time, in time order."""
        steps = [(time, "reset_n", value) for time, value in self.reset_n.steps()]
        steps += [(time, "enable", value) for time, value in self.enable.steps()]
        return sorted(step for step in steps if step[0] <= until)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

class EdgeRecord(NamedTuple):
    """The sample and the logic's outputs just after one ring B edge."""
    index:        int
    time:         float
    sample:       int
    resolved:     int
    action:       str | None
    counter:      int
    count:        int
    count_toggle: int
    trim_out:     int
    cal_done:     int
    cal_fail:     int

    @property
    def code_a(self) -> int:
        return codes(self.trim_out)[0]

    @property
    def code_b(self) -> int:
        return codes(self.trim_out)[1]


class Capture(NamedTuple):
    index:          int
    time:           float
    count:          int
    pointer_before: int
    pointer_after:  int
    count_toggle:   int
    cal_done:       int
    cal_fail:       int
    code_a:         int
    code_b:         int
    trim_out:       int


# ---------------------------------------------------------------------------
# Logic state
# ---------------------------------------------------------------------------

@dataclass
class LogicState:
    """Flops of bfd_logic. The defaults are the state just after reset_n is
    released with enable high, and any field can be preset."""
    sampler:      tuple = (0, 0, 0)       # sampler flop, then the two resolving flops
    age:          int = 0                 # ring B edges since the last arming event, to 3
    lows:         int = 0                 # fresh low resolved samples in a row, to 3
    waiting:      int = 1                 # the next beat arms the counter
    counter:      int = 0
    count:        int = 0
    count_toggle: int = 0
    pointer:      int = 0
    cal_done:     int = 0
    cal_fail:     int = 0
    below:        int = 0                 # track run below 224
    above:        int = 0                 # track run above 448
    hold_sync:    tuple = (0, 0)
    track_sync:   tuple = (0, 0)
    load_sync:    tuple = (0, 0, 0)       # two synchroniser flops and the edge flop
    enable:       int = 1
    reset_n:      int = 1

    def __post_init__(self):
        for name, size in (("sampler", PIPELINE), ("hold_sync", 2), ("track_sync", 2),
                           ("load_sync", 3)):
            value = getattr(self, name)
            if not isinstance(value, (tuple, list)) or len(value) != size:
                raise ModelError(f"{name}: {value!r} is not {size} levels")
            setattr(self, name, tuple(check_level(name, level) for level in value))
        for name, most in (("age", PIPELINE), ("lows", LOW_RUN), ("counter", SATURATION),
                           ("count", SATURATION), ("pointer", POINTER_LAST),
                           ("below", TRACK_RUN - 1), ("above", TRACK_RUN - 1)):
            setattr(self, name, _whole_in(name, getattr(self, name), 0, most))
        for name in ("waiting", "count_toggle", "cal_done", "cal_fail", "enable", "reset_n"):
            setattr(self, name, check_level(name, getattr(self, name)))
        if self.cal_done and self.cal_fail:
            raise ModelError("cal_done and cal_fail: both high, which the loop never reaches")

    # Outputs
    @property
    def trim_out(self) -> int:
        return self.pointer

    @property
    def code_a(self) -> int:
        return codes(self.pointer)[0]

    @property
    def code_b(self) -> int:
        return codes(self.pointer)[1]

    # -----------------------------------------------------------------------
    # Asynchronous inputs
    # -----------------------------------------------------------------------

    def _hold_arming(self) -> None:
        self.waiting = 1
        self.age = 0
        self.lows = 0

    def _clear(self) -> None:
        self.counter = self.count = self.count_toggle = 0
        self.pointer = self.cal_done = self.cal_fail = 0
        self.below = self.above = 0
        self._hold_arming()

    def set_reset_n(self, level) -> None:
        """reset_n changes between edges; low clears the logic at once."""
        self.reset_n = check_level("reset_n", level)
        if not self.reset_n:
            self._clear()

    def set_enable(self, level) -> None:
        """enable changes between edges; low stops ring B and holds arming."""
        self.enable = check_level("enable", level)
        if not self.enable:
            self._hold_arming()

    def reset(self) -> None:
        """A reset_n pulse between two edges."""
        self.set_reset_n(0)
        self.set_reset_n(1)

    # -----------------------------------------------------------------------
    # One rising edge of ring B
    # -----------------------------------------------------------------------

    def edge(self, sample, *, enable=1, reset_n=1, trim_load=0, trim_in=0, cal_hold=0,
             track=0) -> str | None:
        """Clock the logic with the sample of data_a and the control levels at
        this edge. Returns the action taken (arm, capture, guard, load or None)."""
        sample = check_level("sample", sample)
        levels = [check_level(name, value) for name, value in
                  (("enable", enable), ("reset_n", reset_n), ("trim_load", trim_load),
                   ("cal_hold", cal_hold), ("track", track))]
        trim_in = check_trim(trim_in)
        if levels[0] != self.enable:
            self.set_enable(levels[0])
        if levels[1] != self.reset_n:
            self.set_reset_n(levels[1])
        return self._clock(sample, levels[2], trim_in, levels[3], levels[4])

    def _clock(self, sample: int, trim_load: int, trim_in: int, cal_hold: int,
               track: int) -> str | None:
        resolved = self.sampler[2]
        hold = self.hold_sync[1]
        tracking = self.track_sync[1]
        load_edge = self.load_sync[1] and not self.load_sync[2]
        counter = self.counter

        # Flops on the free-running clock
        self.sampler = (sample, self.sampler[0], self.sampler[1])
        self.hold_sync = (cal_hold, self.hold_sync[0])
        self.track_sync = (track, self.track_sync[0])
        self.load_sync = (trim_load, self.load_sync[0], self.load_sync[1])

        if not self.reset_n:
            self._clear()
            return None
        self.counter = min(counter + 1, SATURATION)
        if not self.enable:
            self._hold_arming()
            return None

        # Load, which takes the edge from any beat
        if load_edge:
            self.pointer = min(trim_in, POINTER_LAST)
            self.below = self.above = 0
            self._hold_arming()
            return LOAD

        # Three-low rule on fresh resolved samples
        fresh = self.age == PIPELINE
        beat = fresh and resolved == 1 and self.lows == LOW_RUN
        self.age = min(self.age + 1, PIPELINE)
        self.lows = min(self.lows + 1, LOW_RUN) if fresh and resolved == 0 else 0
        if not beat:
            return None

        # Arming, guard and capture
        if self.waiting:
            self.waiting = 0
            self.counter = 1
            return ARM
        if counter < GUARD:
            return GUARDED
        self.count = counter
        self.count_toggle ^= 1
        self.counter = 1
        if not hold:
            self._decide(counter, tracking)
        return CAPTURE

    def _decide(self, count: int, tracking: int) -> None:
        if not self.cal_done and not self.cal_fail:
            if reaches_lock(count):
                self.cal_done = 1
            elif self.pointer < POINTER_LAST:
                self.pointer += 1
            else:
                self.cal_fail = 1
            return
        if not (self.cal_done and tracking):
            self.below = self.above = 0
            return

        # Track runs
        self.below = self.below + 1 if below_track(count) else 0
        self.above = self.above + 1 if above_track(count) else 0
        if self.below == TRACK_RUN:
            self.below = 0
            self.pointer = min(self.pointer + 1, POINTER_LAST)
        elif self.above == TRACK_RUN:
            self.above = 0
            self.pointer = max(self.pointer - 1, 0)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    logic:    LogicState
    records:  list[EdgeRecord] = field(default_factory=list)
    captures: list[Capture] = field(default_factory=list)

    @property
    def counts(self) -> list[int]:
        return [capture.count for capture in self.captures]

    def _step(self, time: float, sample: int, controls: Controls) -> str | None:
        logic = self.logic
        pointer = logic.pointer
        action = logic._clock(sample, controls.trim_load(time), controls.trim_in(time),
                              controls.cal_hold(time), controls.track(time))
        index = len(self.records)
        self.records.append(EdgeRecord(index, time, sample, logic.sampler[2], action,
                                       logic.counter, logic.count, logic.count_toggle,
                                       logic.pointer, logic.cal_done, logic.cal_fail))
        if action == CAPTURE:
            code_a, code_b = codes(logic.pointer)
            self.captures.append(Capture(index, time, logic.count, pointer, logic.pointer,
                                         logic.count_toggle, logic.cal_done, logic.cal_fail,
                                         code_a, code_b, logic.pointer))
        return action


def _apply(logic: LogicState, name: str, value: int) -> None:
    if name == "reset_n":
        logic.set_reset_n(value)
    else:
        logic.set_enable(value)


def run(edge_times: Sequence[float], data_a, controls: Controls | None = None,
        logic: LogicState | None = None,
        until: Callable[[Run], bool] | None = None) -> Run:
    """Step the logic on given ring B edges.

    data_a is a Wave of ring A's level, read at each edge time, or one sample
    for each edge. Steps of enable and reset_n act between edges, and a step
    at an edge's own time acts before that edge. The run ends at its last edge,
    or after the first edge at which until(run) is true."""
    times = check_edge_times(edge_times)
    controls = Controls() if controls is None else controls
    if isinstance(data_a, Wave):
        data_a.checked(lambda value: check_level("data_a", value))
        samples = [data_a(time) for time in times]
    else:
        try:
            samples = [check_level("sample", value) for value in data_a]
        except TypeError:
            raise ModelError(f"data_a: {data_a!r} is neither a Wave nor samples") from None
        if len(samples) != len(times):
            raise ModelError(f"data_a: {len(samples)} samples for {len(times)} edges")

    result = Run(LogicState() if logic is None else logic)
    result.logic.set_reset_n(controls.reset_n.initial)
    result.logic.set_enable(controls.enable.initial)
    steps = controls.asynchronous_steps(times[-1])
    next_step = 0
    for time, sample in zip(times, samples):
        while next_step < len(steps) and steps[next_step][0] <= time:
            _apply(result.logic, *steps[next_step][1:])
            next_step += 1
        result._step(time, sample, controls)
        if until is not None and until(result):
            break
    return result


# ---------------------------------------------------------------------------
# Ring pair
# ---------------------------------------------------------------------------

class _Normals:
    def __init__(self, rng):
        self.rng = rng
        self.block = iter(())

    def next(self) -> float:
        try:
            return next(self.block)
        except StopIteration:
            self.block = iter(self.rng.standard_normal(NORMAL_BLOCK).tolist())
            return next(self.block)


class RingPair:
    """Two free-running rings that follow the logic's pointer.

    Ring B has rising edges a period_b apart. Ring A has a period of
    period_b·(1 - Δμ(p)), with Δμ(p) = mismatch + (63 - p)·step at the
    pointer p that the logic holds when each of its periods starts, and is
    high for the first half of each period. Both periods carry seeded
    Gaussian jitter of jitter·period. The sampler reads ring A skew ns after
    each ring B edge. Ring B's first edge comes half a period after the start
    or after enable rises. At the start ring A leads it by phase of a period,
    and after enable rises both rings start together."""

    def __init__(self, period_b, mismatch, step, jitter=0.0, skew=0.0, phase=0.0, seed=1):
        self.period_b = _real("period_b", period_b)
        if self.period_b <= 0:
            raise ModelError(f"period_b: {self.period_b} is not above zero")
        self.mismatch = _real("mismatch", mismatch)
        self.step = _real("step", step)
        self.jitter = _real("jitter", jitter)
        if not 0 <= self.jitter <= MAX_SIGMA:
            raise ModelError(f"jitter: {self.jitter} is outside 0 to {MAX_SIGMA}")
        self.skew = _real("skew", skew)
        if abs(self.skew) >= self.period_b / 2:
            raise ModelError(f"skew: {self.skew} is not within half a ring B period")
        self.phase = _real("phase", phase)
        if not 0 <= self.phase < 1:
            raise ModelError(f"phase: {self.phase} is outside 0 to 1")
        self.seed = _whole_in("seed", seed, 0, 2**63 - 1)
        slowest = max(self.delta_mu(0), self.delta_mu(POINTER_LAST))
        if slowest >= 1:
            raise ModelError(f"mismatch and step: Δμ reaches {slowest}, so ring A has no "
                             f"positive period")

    def delta_mu(self, pointer: int) -> float:
        return self.mismatch + (CODE_LAST - pointer) * self.step

    def mean_count(self, pointer: int) -> float:
        """B periods between beats without jitter, (1 - Δμ)/|Δμ|."""
        delta_mu = self.delta_mu(pointer)
        return math.inf if delta_mu == 0 else (1 - delta_mu) / abs(delta_mu)

    def run(self, stop, controls: Controls | None = None, logic: LogicState | None = None,
            until: Callable[[Run], bool] | None = None) -> Run:
        """Step the logic on the pair's ring B edges from time 0 to stop (ns)."""
        stop = _real("stop", stop)
        controls = Controls() if controls is None else controls
        stream_b, stream_a = np.random.SeedSequence(self.seed).spawn(2)
        jitter_b = _Normals(np.random.default_rng(stream_b))
        jitter_a = _Normals(np.random.default_rng(stream_a))
        result = Run(LogicState() if logic is None else logic)
        result.logic.set_reset_n(controls.reset_n.initial)
        result.logic.set_enable(controls.enable.initial)

        def period_a() -> float:
            return (self.period_b * (1 - self.delta_mu(result.logic.pointer))
                    * (1 + self.jitter * jitter_a.next()))

        # Rings at the start
        running = bool(controls.enable.initial)
        edge_b = 0.5 * self.period_b
        length_a = period_a()
        rise_a = edge_b - self.phase * length_a

        steps = controls.asynchronous_steps(stop)
        next_step = 0
        while True:
            step_time = steps[next_step][0] if next_step < len(steps) else math.inf
            if running and edge_b <= stop and edge_b < step_time:
                instant = edge_b + self.skew
                while rise_a + length_a <= instant:
                    rise_a += length_a
                    length_a = period_a()
                level = int(rise_a <= instant < rise_a + 0.5 * length_a)
                result._step(edge_b, level, controls)
                if until is not None and until(result):
                    break
                edge_b += self.period_b * (1 + self.jitter * jitter_b.next())
                continue
            if step_time > stop:
                break

            # enable or reset_n between edges
            _, name, value = steps[next_step]
            next_step += 1
            _apply(result.logic, name, value)
            if name == "enable" and value and not running:
                running = True
                edge_b = step_time + 0.5 * self.period_b
                rise_a = edge_b
                length_a = period_a()
            elif name == "enable" and not value:
                running = False
        return result
