# ---------------------------------------------------------------------------
# counts.py -- seeded count streams of the beat-frequency detector
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np

COUNTER_BITS   = 10
SATURATION     = 2**COUNTER_BITS - 1
GUARD          = 8          # least count that is captured
LOW_RUN        = 3          # low samples before a beat counts
PIPELINE       = 3          # sampler and two resolving flops
MAX_DELTA_MU   = 0.1        # counts of 9 and more, above the guard
MAX_SIGMA      = 0.05
MAX_MEAN_COUNT = 4096       # four times the counter's range
ROW_CHUNK      = 4096       # equation-2 samples drawn at once
ROW_CELLS      = 1 << 22    # periods of one ring drawn at once
EARLY_END      = 1e-12      # bound on a count ending in the summed periods
EDGE_CHUNK     = 1 << 16    # ring B edges drawn at once
WATCH_BEATS    = 16         # mean beats without a capture before giving up


class ModelError(ValueError):
    """An input that the count model refuses, with the reason."""


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _real(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ModelError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value} is not finite")
    return value


def _whole(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ModelError(f"{name}: {value!r} is not a whole number")
    if value < least:
        raise ModelError(f"{name}: {value} is below {least}")
    return int(value)


def check_sigma(sigma) -> float:
    """Period jitter σ, in units of ring B's mean period."""
    sigma = _real("sigma", sigma)
    if sigma < 0:
        raise ModelError(f"sigma: {sigma} is negative")
    if sigma > MAX_SIGMA:
        raise ModelError(f"sigma: {sigma} is above {MAX_SIGMA}, where periods can turn negative")
    return sigma


def check_point(delta_mu, sigma) -> tuple[float, float]:
    """Δμ and σ of an operating point, both in units of ring B's mean period."""
    delta_mu = _real("delta_mu", delta_mu)
    sigma = check_sigma(sigma)
    if delta_mu <= 0:
        raise ModelError(f"delta_mu: {delta_mu} is not above zero; ring A must be the faster ring")
    if delta_mu > MAX_DELTA_MU:
        raise ModelError(f"delta_mu: {delta_mu} is above {MAX_DELTA_MU}, where the mean count "
                         f"falls to the guard of {GUARD}")
    if 1.0 / delta_mu > MAX_MEAN_COUNT:
        raise ModelError(f"delta_mu: {delta_mu} gives a mean count above {MAX_MEAN_COUNT}")
    return delta_mu, sigma


def check_samples(samples) -> int:
    return _whole("samples", samples, 1)


def check_seed(seed) -> int:
    return _whole("seed", seed, 0)


def check_bit(bit) -> int:
    bit = _whole("bit", bit, 0)
    if bit >= COUNTER_BITS:
        raise ModelError(f"bit: {bit} is outside the {COUNTER_BITS}-bit counter")
    return bit


def whole_numbers(name: str, values) -> np.ndarray:
    """A non-empty sequence of whole numbers (booleans count as 0 and 1)."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{name}: not a non-empty sequence")
    if not np.issubdtype(values.dtype, np.integer) and values.dtype != np.bool_:
        raise ModelError(f"{name}: whole numbers expected, not {values.dtype}")
    return values


def check_counts(counts) -> np.ndarray:
    values = whole_numbers("counts", counts)
    if values.dtype == np.bool_:
        raise ModelError("counts: whole numbers expected, not bool")
    if values.min() < 1:
        raise ModelError(f"counts: {values.min()} is below 1")
    return values.astype(np.int64, copy=False)


# ---------------------------------------------------------------------------
# Equation 2 of the reference
# ---------------------------------------------------------------------------

def reference_counts(delta_mu, sigma, samples, seed=1) -> np.ndarray:
    """Counts N = min n with TA_1 + ... + TA_n < TB_1 + ... + TB_(n-1).

    Every count starts from aligned rings, as in the reference's model, so the
    counts are independent. Periods of A and B are N(1 - Δμ, σ²) and N(1, σ²).
    """
    delta_mu, sigma = check_point(delta_mu, sigma)
    samples = check_samples(samples)
    rng = np.random.default_rng(check_seed(seed))

    summed = summed_periods(delta_mu, sigma)
    spread = math.sqrt(2 * sigma**2 / delta_mu**3 + 1.0)
    first_block = math.ceil(1.0 / delta_mu - summed + 2 + 4 * spread)
    next_block = max(64, math.ceil(4 * spread))

    # Rows a chunk so that no array outgrows ROW_CELLS periods
    chunk = max(1, min(ROW_CHUNK, ROW_CELLS // first_block))
    counts = np.empty(samples, dtype=np.int64)
    for start in range(0, samples, chunk):
        rows = min(chunk, samples - start)
        counts[start:start + rows] = _reference_rows(rng, rows, delta_mu, sigma, summed,
                                                     first_block, next_block)
    return counts


def summed_periods(delta_mu: float, sigma: float) -> int:
    """Leading periods that are drawn as one Gaussian sum for each ring.

    A count can end at n only if X_n = TB_1 + ... + TB_(n-1) - TA_1 - ... - TA_n
    is positive, and X_n ~ N(n·Δμ - 1, (2n - 1)·σ²). P(X_n > 0) rises with n,
    so n·P(X_n > 0) bounds the chance that a count ends at n or before. The
    sums are exact for Gaussian periods; the bound is what they leave out.
    """
    if sigma == 0:
        return 0
    for n in range(math.ceil(1.0 / delta_mu) - 1, 0, -1):
        margin = (1.0 - n * delta_mu) / (sigma * math.sqrt(2 * n - 1))
        if n * 0.5 * math.erfc(margin / math.sqrt(2)) <= EARLY_END:
            return n
    return 0


def _reference_rows(rng, rows, delta_mu, sigma, summed, first_block, next_block) -> np.ndarray:
    result = np.zeros(rows, dtype=np.int64)
    open_rows = np.arange(rows)
    sum_a = rng.normal(summed * (1.0 - delta_mu), sigma * math.sqrt(summed), rows)
    sum_b = rng.normal(float(summed), sigma * math.sqrt(summed), rows)
    done = summed
    block = first_block

    # Rows that have not hit go on from their own sums, never from a redraw
    while open_rows.size:
        period_a = rng.normal(1.0 - delta_mu, sigma, (open_rows.size, block))
        period_b = rng.normal(1.0, sigma, (open_rows.size, block))
        total_a = sum_a[:, None] + np.cumsum(period_a, axis=1)
        running_b = np.cumsum(period_b, axis=1)
        total_b = sum_b[:, None] + (running_b - period_b)

        hit = total_a < total_b
        found = hit.any(axis=1)
        result[open_rows[found]] = done + np.argmax(hit[found], axis=1) + 1

        sum_a = total_a[~found, -1]
        sum_b = sum_b[~found] + running_b[~found, -1]
        open_rows = open_rows[~found]
        done += block
        block = next_block
    return result


# ---------------------------------------------------------------------------
# The circuit's count
# ---------------------------------------------------------------------------

class _RingEdges:
    """Edge times of one free-running ring, rising and falling in turn."""

    def __init__(self, rng, period: float, sigma: float, first_rise: float):
        self.rng = rng
        self.half = period / 2
        self.half_sigma = sigma / math.sqrt(2)
        self.times = np.array([first_rise])
        self.first_index = 0                  # even indices are rising edges

    def cover(self, until: float) -> None:
        while self.times[-1] <= until:
            count = math.ceil((until - self.times[-1]) / self.half) + 64
            halves = self.rng.normal(self.half, self.half_sigma, count)
            self.times = np.concatenate((self.times, self.times[-1] + np.cumsum(halves)))

    def drop(self, keep_from: int) -> None:
        self.times = self.times[keep_from:]
        self.first_index += keep_from

    def shift(self, origin: float) -> None:
        self.times = self.times - origin


def circuit_counts(delta_mu, sigma, samples, seed=1, skew=0.0, aperture=0.0) -> np.ndarray:
    """Counts as the block's counter captures them, one after another.

    Ring B's rising edges sample ring A, and two more flops resolve the sample.
    A rising edge of the resolved signal is a beat once three low samples came
    before it. The counter counts B periods between beats, saturates at 1023,
    and a beat below the guard of 8 is ignored. The phase carries over from
    beat to beat, and the first beat only arms the counter.

    skew moves the sampling instant after each B edge, and a sample taken
    within aperture/2 of an A edge resolves to a seeded random bit; both are
    in units of ring B's mean period.
    """
    delta_mu, sigma = check_point(delta_mu, sigma)
    samples = check_samples(samples)
    skew = _real("skew", skew)
    aperture = _real("aperture", aperture)
    if abs(skew) >= 0.5:
        raise ModelError(f"skew: {skew} is not within half a period")
    if not 0 <= aperture < 0.5:
        raise ModelError(f"aperture: {aperture} is not from 0 to half a period")

    streams = np.random.SeedSequence(check_seed(seed)).spawn(3)
    rng_b, rng_a, rng_flip = (np.random.default_rng(stream) for stream in streams)
    period_a = 1.0 - delta_mu
    ring_a = _RingEdges(rng_a, period_a, sigma, -rng_flip.uniform(0.0, period_a))

    # Samples before the first edge read high, so arming needs three real lows
    history = np.ones(LOW_RUN, dtype=np.int8)
    counts: list[int] = []
    restart = None
    edges_done = 0
    watch = WATCH_BEATS * math.ceil(1.0 / delta_mu) + EDGE_CHUNK
    last_count = (0, 0)

    # Each chunk's times start at the last B edge of the one before
    while len(counts) < samples:
        edges_b = np.cumsum(rng_b.normal(1.0, sigma, EDGE_CHUNK))
        instants = edges_b + skew
        ring_a.cover(instants[-1])

        # Level of A at each sampling instant
        before = np.searchsorted(ring_a.times, instants, side="right") - 1
        level = ((ring_a.first_index + before) % 2 == 0).astype(np.int8)
        if aperture > 0:
            distance = np.minimum(instants - ring_a.times[before],
                                  ring_a.times[before + 1] - instants)
            close = distance < aperture / 2
            level[close] = rng_flip.integers(0, 2, int(close.sum()), dtype=np.int8)

        # Beats are seen PIPELINE - 1 edges after the sample that makes them
        found = np.flatnonzero(beat_flags(level, history))
        beats = edges_done + 1 + found + (PIPELINE - 1)
        restart = capture(beats.tolist(), restart, counts)

        history = level[-LOW_RUN:]
        edges_done += EDGE_CHUNK
        ring_a.drop(int(before[-1]))
        ring_a.shift(edges_b[-1])

        # A stream that stops capturing is refused, never waited on
        if len(counts) > last_count[0]:
            last_count = (len(counts), edges_done)
        elif edges_done - last_count[1] > watch:
            raise ModelError(f"no count was captured in {edges_done - last_count[1]} ring B edges")

    return np.array(counts[:samples], dtype=np.int64)


def beat_flags(bits, history) -> np.ndarray:
    """True for each sample that is high after LOW_RUN low samples; history
    holds the LOW_RUN samples before the first."""
    history = np.asarray(history)
    bits = np.asarray(bits)
    if history.shape != (LOW_RUN,):
        raise ModelError(f"history: {LOW_RUN} samples expected, not shape {history.shape}")
    if bits.ndim != 1:
        raise ModelError("bits: not a sequence")
    bits = np.concatenate((history, bits))
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits: a sample other than 0 and 1")
    flags = bits[LOW_RUN:] == 1
    for back in range(1, LOW_RUN + 1):
        flags &= bits[LOW_RUN - back:bits.size - back] == 0
    return flags


def capture(beats: list[int], restart: int | None, counts: list[int]) -> int | None:
    """Counter and capture register on a list of beat edges.

    The first beat after start only restarts the counter. A later beat at
    least GUARD edges after the restart appends the count, saturated at
    SATURATION, and restarts the counter. Returns the last restart edge."""
    for edge in beats:
        if restart is None:
            restart = edge
        elif edge - restart >= GUARD:
            counts.append(min(edge - restart, SATURATION))
            restart = edge
    return restart


# ---------------------------------------------------------------------------
# Statistics of a count stream
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class CountStatistics:
    samples:     int
    mean:        float
    sigma_g:     float
    six_sigma_g: float


def count_statistics(counts) -> CountStatistics:
    """Mean and σ_G of the Gaussian fitted to a stream, with its 6σ_G."""
    values = check_counts(counts)
    if values.size < 2:
        raise ModelError("counts: at least two are needed for σ_G")
    sigma_g = float(values.std(ddof=1))
    return CountStatistics(int(values.size), float(values.mean()), sigma_g, 6 * sigma_g)


def bit_p1(counts, bit) -> float:
    """Share of counts whose bit is 1."""
    bit = check_bit(bit)
    values = check_counts(counts)
    return float(((values >> bit) & 1).mean())
