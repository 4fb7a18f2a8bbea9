# ---------------------------------------------------------------------------
# cycle_model.py -- ring B cycle model of the BFD block
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

PERIOD_B     = 5.0       # ns, ring B near 200 MHz
JITTER       = 1.5e-4    # period jitter sigma/T of each ring
GUARD        = 8
SATURATION   = 1023
LOCK_COUNT   = 272
TRACK_LOW    = 224
TRACK_HIGH   = 448
TRACK_RUN    = 4
POINTER_LAST = 126
CHAIN        = 3         # sampler and two resolving flops
BITS         = 7


# ---------------------------------------------------------------------------
# Variants of the logic
# ---------------------------------------------------------------------------

@dataclass
class Logic:
    compare: str = "register"        # register (plan) or counter
    load: str = "capture"            # capture (plan) or synchronised
    sync_controls: bool = False      # cal_hold and track through two flops
    arming: str = "plan"             # plan, fresh_low or preset_high
    bit_spread: float = 0.04         # ns, spread of the pointer flops' sampling instants


PLAN = Logic()


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

class Wave:
    """Piecewise constant input, given as (time in ns, value) steps."""

    def __init__(self, initial, steps=()):
        self.initial = initial
        self.steps = sorted(steps)

    def __call__(self, time: float):
        value = self.initial
        for when, level in self.steps:
            if when > time:
                break
            value = level
        return value


@dataclass
class Inputs:
    enable: Wave = field(default_factory=lambda: Wave(1))
    reset_n: Wave = field(default_factory=lambda: Wave(1))
    cal_hold: Wave = field(default_factory=lambda: Wave(0))
    track: Wave = field(default_factory=lambda: Wave(0))
    trim_load: Wave = field(default_factory=lambda: Wave(0))
    trim_in: Wave = field(default_factory=lambda: Wave(0))


@dataclass
class Capture:
    time: float
    count: int
    pointer: int


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

class Block:
    def __init__(self, mismatch: float, step: float, logic: Logic = PLAN, seed: int = 1,
                 skew: float = 0.05, chain: tuple[int, int, int] = (0, 0, 0),
                 jitter: float = JITTER, pulling: float = 0.0, pulling_phase: float = 0.0,
                 pulling_harmonic: int = 1):
        self.mismatch = mismatch
        self.step = step
        self.logic = logic
        self.skew = skew
        self.jitter = jitter
        self.pulling = pulling
        self.pulling_phase = pulling_phase
        self.pulling_harmonic = pulling_harmonic
        self.last_b = 0.0
        self.running = False
        self.edges_a: list[float] = []
        self.rng = np.random.default_rng(seed)
        self.normals = iter(())
        self.offsets = self.rng.uniform(-0.5, 0.5, BITS + 1) * logic.bit_spread

        # Sampler chain, counter and capture
        self.chain = list(chain)
        self.counter = 1
        self.register = 0
        self.toggle = 0
        self.arm_pending = True
        self.need_low = False
        self.edges_since_event = 0

        # Calibration state
        self.pointer = 0
        self.cal_done = False
        self.cal_fail = False
        self.below = 0
        self.above = 0

        # Synchronisers on the free-running ring B clock
        self.hold_sync = [0, 0]
        self.track_sync = [0, 0]
        self.load_sync = [0, 0, 0]

        self.captures: list[Capture] = []

    # -----------------------------------------------------------------------
    # Rings
    # -----------------------------------------------------------------------

    def delta_mu(self, pointer: int | None = None) -> float:
        pointer = self.pointer if pointer is None else pointer
        return self.mismatch + (63 - pointer) * self.step

    def _normal(self) -> float:
        try:
            return next(self.normals)
        except StopIteration:
            self.normals = iter(self.rng.standard_normal(4096).tolist())
            return next(self.normals)

    def _period_a(self, time: float) -> float:
        # Injection pulling as in Adler's law, from the phase of A against B
        phase = self.pulling_harmonic * (time - self.last_b) / PERIOD_B - self.pulling_phase
        pull = self.pulling * np.sin(2 * np.pi * phase) if self.pulling else 0.0
        return PERIOD_B * (1 - self.delta_mu() + pull) * (1 + self.jitter * self._normal())

    def _period_b(self) -> float:
        return PERIOD_B * (1 + self.jitter * self._normal())

    def _start_rings(self, time: float) -> None:
        # Both rings leave the enable NAND together, so they restart in phase.
        self.running = True
        self.edge_a = time
        self.last_b = time
        self.length_a = self._period_a(time)
        self.next_b = time

    def _level_a(self, time: float) -> int:
        while self.edge_a + self.length_a <= time:
            self.edge_a += self.length_a
            self.edges_a.append(self.edge_a)
            self.length_a = self._period_a(self.edge_a)
        if time < self.edge_a:
            return 0
        return int(time - self.edge_a < 0.5 * self.length_a)

    # -----------------------------------------------------------------------
    # Events outside the ring B clock
    # -----------------------------------------------------------------------

    def _arm_event(self) -> None:
        self.arm_pending = True
        if self.logic.arming == "fresh_low":
            self.need_low = True
            self.edges_since_event = 0

    def _reset(self) -> None:
        self.counter = 1
        self.register = 0
        self.toggle = 0
        self.pointer = 0
        self.cal_done = False
        self.cal_fail = False
        self.below = self.above = 0
        self._arm_event()

    # -----------------------------------------------------------------------
    # Calibration flops, clocked on a capture edge
    # -----------------------------------------------------------------------

    def _loop_next(self, judged: int, hold: int, track: int) -> int:
        pointer = self.pointer
        if hold:
            return pointer
        if not self.cal_done and not self.cal_fail:
            if judged >= LOCK_COUNT:
                self.cal_done = True
            elif pointer < POINTER_LAST:
                pointer += 1
            else:
                self.cal_fail = True
        elif self.cal_done and track:
            self.below = self.below + 1 if judged < TRACK_LOW else 0
            self.above = self.above + 1 if judged > TRACK_HIGH else 0
            if self.below == TRACK_RUN and pointer < POINTER_LAST:
                pointer, self.below = pointer + 1, 0
            elif self.above == TRACK_RUN and pointer > 0:
                pointer, self.above = pointer - 1, 0
        return pointer

    def _clock_pointer(self, time: float, inputs: Inputs, judged: int) -> None:
        if self.logic.load == "capture" and inputs.trim_load(time):
            self.pointer = inputs.trim_in(time) & 0x7F
            return

        # Each flop sees the raw inputs at its own sampling instant
        if self.logic.sync_controls:
            views = [(self.hold_sync[1], self.track_sync[1])] * (BITS + 1)
        else:
            views = [(inputs.cal_hold(time + offset), inputs.track(time + offset))
                     for offset in self.offsets]

        state = (self.cal_done, self.cal_fail, self.below, self.above)
        outcomes = {}
        for view in set(views):
            self.cal_done, self.cal_fail, self.below, self.above = state
            pointer = self._loop_next(judged, *view)
            outcomes[view] = (pointer, (self.cal_done, self.cal_fail, self.below, self.above))

        # Pointer bits first, then the status flops
        self.pointer = sum(outcomes[views[bit]][0] & (1 << bit) for bit in range(BITS))
        self.cal_done, self.cal_fail, self.below, self.above = outcomes[views[BITS]][1]

    # -----------------------------------------------------------------------
    # One rising edge of ring B
    # -----------------------------------------------------------------------

    def _edge(self, time: float, inputs: Inputs) -> None:
        logic = self.logic
        sample = self._level_a(time + self.skew)
        if not inputs.reset_n(time):
            self.chain = [sample, self.chain[0], self.chain[1]]
            return
        resolved = self.chain[2]
        beat = self.chain[1] and not resolved
        self.edges_since_event += 1

        # Fresh low sample after an event
        if self.need_low and self.edges_since_event > CHAIN and not resolved:
            self.need_low = False

        # Synchronised trim_load clocks the pointer flops once
        load_edge = logic.load == "synchronised" and self.load_sync[1] and not self.load_sync[2]
        if load_edge:
            self.pointer = inputs.trim_in(time) & 0x7F
            self._arm_event()

        # Counter, arming and capture
        count = self.counter
        if beat and not self.need_low and not load_edge:
            if self.arm_pending:
                self.arm_pending = False
                self.counter = 1
            elif count >= GUARD:
                judged = self.register if logic.compare == "register" else count
                self.register = count
                self.toggle ^= 1
                self.counter = 1
                self.captures.append(Capture(time, count, self.pointer))
                self._clock_pointer(time, inputs, judged)
            else:
                self.counter = min(count + 1, SATURATION)
        else:
            self.counter = min(count + 1, SATURATION)

        # Flops on the free-running clock
        self.chain = [sample, self.chain[0], self.chain[1]]
        self.hold_sync = [inputs.cal_hold(time), self.hold_sync[0]]
        self.track_sync = [inputs.track(time), self.track_sync[0]]
        self.load_sync = [inputs.trim_load(time), self.load_sync[0], self.load_sync[1]]

    # -----------------------------------------------------------------------
    # Run
    # -----------------------------------------------------------------------

    def run(self, stop: float, inputs: Inputs | None = None, start: float = 0.0,
            until=None) -> Block:
        inputs = inputs or Inputs()
        events = sorted({when for wave in (inputs.enable, inputs.reset_n, inputs.trim_load)
                         for when, _ in wave.steps if start <= when <= stop})
        enabled = inputs.enable(start)
        if enabled and not self.running:
            self._start_rings(start)
        if not inputs.reset_n(start):
            self._reset()
        load_level = inputs.trim_load(start)
        for when in events + [stop]:
            while enabled and self.next_b < when:
                time = self.next_b
                self.last_b = time
                self._edge(time, inputs)
                self.next_b = time + self._period_b()
                if until is not None and until(self):
                    return self
            if when == stop:
                break
            if not inputs.reset_n(when):
                self._reset()
            if logic_load_event(self.logic, inputs, when, load_level):
                self._arm_event()
            load_level = inputs.trim_load(when)
            now_enabled = inputs.enable(when)
            if enabled and not now_enabled:
                self.running = False
                if self.logic.arming == "preset_high":
                    self.chain = [1] * CHAIN
            if now_enabled and not enabled:
                self._start_rings(when)
                self._arm_event()
            enabled = now_enabled
        return self


def logic_load_event(logic: Logic, inputs: Inputs, when: float, previous: int) -> bool:
    """Rising trim_load arms the counter at once in the plan's own logic."""
    return logic.load == "capture" and inputs.trim_load(when) and not previous


def mean_count(delta_mu: float) -> float:
    """Mean of the circuit's count, B periods between beats."""
    return (1 - delta_mu) / abs(delta_mu)
