# ---------------------------------------------------------------------------
# pulling.py -- beat phase of the ring pair and Adler's slip fit
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from bfd.measure import MeasureError

HIGHEST      = 90               # beat harmonic fitted, at most
COUNT_GAP    = 4                # beat harmonics kept below the count by this
LEAST_BEATS  = 1.0              # phase record that the fit accepts
ALIAS_BOUND  = 0.4              # cycles of a harmonic a sample, at most
SAMPLE_RATIO = 3                # edges of a ring a fitted parameter, at least
GRID         = 4096             # points on which the coupling's peak is read


class ShortRecord(MeasureError):
    """A phase record that does not hold one whole beat."""


# ---------------------------------------------------------------------------
# Adler's slip from the edges of both rings
# ---------------------------------------------------------------------------

def check_edges(name: str, edges) -> np.ndarray:
    values = np.asarray(edges, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError(f"{name}: fewer than three edges")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: an edge time is not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: edge times do not increase")
    return values


def check_harmonics(harmonics) -> tuple[int, ...]:
    values = tuple(harmonics)
    if not values:
        raise MeasureError("no harmonic to fit")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise MeasureError(f"harmonic {value!r} is not a whole number from 1")
    if len(set(values)) != len(values):
        raise MeasureError("a harmonic appears twice")
    return values


@dataclass(frozen=True)
class SlipFit:
    slip:       float               # free-running cycles that A gains a B period
    beat_slip:  float               # the same, averaged over the record's time
    lock:       float               # peak of the coupling, cycles a B period
    amplitudes: dict[int, float]    # of each harmonic of the coupling
    unresolved: tuple[int, ...]     # harmonics that the record cannot resolve
    residual:   float               # rms of the edges' cycle counts less the fit
    edges:      tuple[int, int]     # of ring A and ring B inside the record
    beats:      float               # cycles that the beat phase covers

    @property
    def detuning(self) -> float:
        """Δμ = (TB - TA)/TB of the free-running slip."""
        return self.slip / (1.0 + self.slip)


def harmonic_basis(phase: np.ndarray, harmonics: tuple[int, ...]) -> list[np.ndarray]:
    columns = []
    for harmonic in harmonics:
        angle = 2 * np.pi * harmonic * phase
        columns += [np.sin(angle), np.cos(angle)]
    return columns


def event_series(name: str, edges) -> dict[str, np.ndarray]:
    """Edge times of one ring by kind of event (a stage node's rise, say);
    a bare sequence is one kind."""
    if isinstance(edges, dict):
        if not edges:
            raise MeasureError(f"{name}: no edges")
        return {f"{name} {kind}": check_edges(f"{name} {kind}", times)
                for kind, times in edges.items()}
    return {name: check_edges(name, edges)}


@dataclass
class RingEvents:
    time:   np.ndarray              # periods of ring B from the start of the span
    cycles: np.ndarray              # whole cycles from each kind's first edge
    kinds:  np.ndarray              # index of the kind of each edge
    count:  int                     # kinds

    def basis(self, phase: np.ndarray | None, harmonics: tuple[int, ...]) -> np.ndarray:
        offsets = [(self.kinds == k).astype(float) for k in range(self.count)]
        columns = offsets + [self.time]
        if phase is not None:
            columns += harmonic_basis(phase, harmonics)
        return np.column_stack(columns)


def ring_events(series: dict[str, np.ndarray], start: float, stop: float,
                unit: float) -> RingEvents:
    times, cycles, kinds = [], [], []
    for index, (name, edges) in enumerate(series.items()):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise ShortRecord(f"{name}: fewer than three edges in the span of both rings")
        times.append((inside - start) / unit)
        cycles.append(np.arange(inside.size, dtype=float))
        kinds.append(np.full(inside.size, index))
    return RingEvents(np.concatenate(times), np.concatenate(cycles), np.concatenate(kinds),
                      len(series))


def fit_edges(edges_a, edges_b, harmonics=None, cross=(), iterations: int = 4) -> SlipFit:
    """Adler's slip dφ/dn = s + G(φ) of the beat phase φ, from the edges of
    both rings over the span that all of them cover.

    Each ring's cycle count is fitted at its own edges, where it is a whole
    number plus a fixed offset for each kind of edge, as a straight line in
    time plus harmonics of the beat phase, so no ring's phase is
    interpolated between its edges. Linear interpolation between edges would
    lose about a quarter of a 15th-harmonic pull at a count near 50. G
    follows from the two fits, and the lock range is the peak of |G|: the
    rings lock where the detuning falls inside it.

    The edges of a ring are a sequence of one kind, or a dict of kinds (the
    rises and falls of each stage node) that sample its phase as many times a
    period. A harmonic is resolved where it turns by at most ALIAS_BOUND
    between samples, taking the kinds as spread evenly over the period.
    Without harmonics given, every harmonic from 1 to the count less
    COUNT_GAP, and to HIGHEST at most, is fitted where it is resolved, and
    the others are listed as unresolved; a harmonic given by name must be
    resolved. A harmonic near the count turns once a period of ring B, as
    the first cross harmonic does, so the two could not be told apart.

    Each ring's supply also carries the other ring's current once a period
    of the other ring, which moves its edges back and forth within every
    period of the other without pulling the beat phase. Cross harmonics,
    harmonics of the other ring's own phase, fit that motion, so that it is
    not taken for pulling; each needs more than twice as many kinds of edge
    as its order, or it could not be told from a harmonic of the beat."""
    named = harmonics is not None
    if named:
        harmonics = check_harmonics(harmonics)
    cross = check_harmonics(cross) if cross else ()
    series_a, series_b = event_series("ring A", edges_a), event_series("ring B", edges_b)
    every = list(series_a.values()) + list(series_b.values())
    start, stop = max(e[0] for e in every), min(e[-1] for e in every)
    if not start < stop:
        raise ShortRecord("the rings' edges share no span")

    # Time in periods of ring B from the start of the span
    reference = next(iter(series_b.values()))
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 3:
        raise ShortRecord("fewer than three edges of ring B in the span of both rings")
    unit = (reference[-1] - reference[0]) / (reference.size - 1)
    ring_a = ring_events(series_a, start, stop, unit)
    ring_b = ring_events(series_b, start, stop, unit)

    def fit(ring: RingEvents, phase, other=None):
        basis = ring.basis(phase, harmonics)
        if other is not None and cross:
            basis = np.column_stack([basis] + harmonic_basis(other, cross))
        coefficients, *_ = np.linalg.lstsq(basis, ring.cycles, rcond=None)
        return coefficients, ring.cycles - basis @ coefficients

    line_a, _ = fit(ring_a, None)
    line_b, _ = fit(ring_b, None)
    rate_a, rate_b = line_a[ring_a.count], line_b[ring_b.count]
    other_at_a = line_b[0] + rate_b * ring_a.time
    other_at_b = line_a[0] + rate_a * ring_b.time
    beat_slip = rate_a / rate_b - 1
    periods = (stop - start) / unit
    beats = beat_slip * periods
    if abs(beats) < LEAST_BEATS:
        raise ShortRecord(f"the record covers {abs(beats):.3f} beats in {periods:.1f} B "
                          f"periods, fewer than {LEAST_BEATS:g}")

    # A harmonic that turns by half a cycle between samples cannot be told
    # from its alias
    if not named:
        top = min(HIGHEST, math.floor(1 / abs(beat_slip)) - COUNT_GAP)
        harmonics = tuple(range(1, top + 1))
    samples = min(ring_a.count, ring_b.count)
    turns = {h: h * abs(beat_slip) / samples for h in harmonics}
    unresolved = tuple(h for h in harmonics if turns[h] > ALIAS_BOUND)
    if named and unresolved:
        harmonic = unresolved[0]
        raise MeasureError(f"harmonic {harmonic} turns {turns[harmonic]:.3f} cycles between "
                           f"samples, above {ALIAS_BOUND}; the detuning is too large to "
                           f"resolve it")
    harmonics = tuple(h for h in harmonics if h not in unresolved)
    if not harmonics:
        raise MeasureError(f"no harmonic is resolved at a slip of {abs(beat_slip):.4f} a B "
                           f"period")
    kinds = min(ring_a.count, ring_b.count)
    if cross and max(cross) * 2 >= kinds:
        raise MeasureError(f"cross harmonic {max(cross)} needs more than {2 * max(cross)} kinds "
                           f"of edge a ring, not {kinds}")
    parameters = max(ring_a.count, ring_b.count) + 1 + 2 * len(harmonics) + 2 * len(cross)
    for name, ring in (("ring A", ring_a), ("ring B", ring_b)):
        if ring.time.size < SAMPLE_RATIO * parameters:
            raise ShortRecord(f"{name}: {ring.time.size} edges in the span of both rings, "
                              f"fewer than {SAMPLE_RATIO * parameters}")

    # The slow phase of each ring, without its motion within the other's period
    def cycles(coefficients, count: int, time: np.ndarray, phase: np.ndarray) -> np.ndarray:
        values = coefficients[0] + coefficients[count] * time
        for index, column in enumerate(harmonic_basis(phase, harmonics)):
            values = values + coefficients[count + 1 + index] * column
        return values

    def phase_at(time, phase, fit_a, fit_b):
        return (cycles(fit_a, ring_a.count, time, phase)
                - cycles(fit_b, ring_b.count, time, phase))

    # Beat phase at each edge, refined as the harmonics are fitted
    phase_a = line_a[0] + rate_a * ring_a.time - line_b[0] - rate_b * ring_a.time
    phase_b = line_a[0] + rate_a * ring_b.time - line_b[0] - rate_b * ring_b.time
    for _ in range(iterations):
        fit_a, left_a = fit(ring_a, phase_a, other_at_a)
        fit_b, left_b = fit(ring_b, phase_b, other_at_b)
        phase_a = phase_at(ring_a.time, phase_a, fit_a, fit_b)
        phase_b = phase_at(ring_b.time, phase_b, fit_a, fit_b)
    residual = float(np.sqrt(np.mean(np.concatenate([left_a, left_b]) ** 2)))

    # Slip on the phase grid: s(φ) = s0/(1 - D'(φ)), D the difference of the
    # rings' harmonic terms and s0 the slip averaged over time
    grid = np.arange(GRID) / GRID
    slope = np.zeros(GRID)
    amplitudes = {}
    for index, harmonic in enumerate(harmonics):
        first_a, first_b = ring_a.count + 1 + 2 * index, ring_b.count + 1 + 2 * index
        sine = fit_a[first_a] - fit_b[first_b]
        cosine = fit_a[first_a + 1] - fit_b[first_b + 1]
        angle = 2 * np.pi * harmonic * grid
        slope += 2 * np.pi * harmonic * (sine * np.cos(angle) - cosine * np.sin(angle))
        amplitudes[harmonic] = float(abs(beat_slip) * 2 * np.pi * harmonic
                                     * math.hypot(sine, cosine))
    if np.max(np.abs(slope)) >= 0.5:
        raise MeasureError(f"the fitted phase turns back (largest D' {np.max(np.abs(slope)):.3f}); "
                           f"the record does not follow Adler's law")
    speed = fit_a[ring_a.count] / fit_b[ring_b.count] - 1
    slips = speed / (1 - slope)
    slip = float(np.mean(slips))
    return SlipFit(slip=slip, beat_slip=float(speed), lock=float(np.max(np.abs(slips - slip))),
                   amplitudes=amplitudes, unresolved=unresolved, residual=residual,
                   edges=(ring_a.time.size, ring_b.time.size), beats=float(beats))


# ---------------------------------------------------------------------------
# Counts of the sampled beat signal
# ---------------------------------------------------------------------------

def sampled_counts(edges_a, falls_a, edges_b) -> list[int]:
    """Complete counts of the circuit's definition: B periods between
    rising edges of ring A's level sampled on B's rising edges."""
    rises = check_edges("ring A", edges_a)
    falls = check_edges("ring A falling", falls_a)
    b = check_edges("ring B", edges_b)
    start = max(rises[0], falls[0])
    b = b[(b > start) & (b < min(rises[-1], falls[-1]))]
    if b.size < 2:
        return []
    last_rise = rises[np.searchsorted(rises, b, side="right") - 1]
    last_fall = falls[np.searchsorted(falls, b, side="right") - 1]
    high = last_rise > last_fall
    beats = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    return [int(count) for count in np.diff(beats)]
